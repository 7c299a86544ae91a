.subckt jia_rarray B1 V1 C1 C2 B2 VREF VSS
.ends
