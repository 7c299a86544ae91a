.subckt jia_rarray V1 B1 C1 C2 B2 VREF VSS
XR1 V1 B1 VSS nosuchmodel w=1u
.ends
