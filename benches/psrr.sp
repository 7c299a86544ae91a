Supply rejection of jia_bandgap's VREF at 10 Hz, 1 kHz, 10 kHz and 100 kHz
.param vdd=1.2 cl=10p

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/jia_qarray.spice
.include ../cells/jia_rarray.spice
.include ../cells/jia_amp.spice
.include ../cells/jia_startup.spice
.include ../cells/jia_bandgap.spice

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref jia_bandgap
CL vref 0 {cl}

.nodeset v(xdut.v1)=0.764 v(xdut.b1)=0.641 v(xdut.b2)=0.764 v(xdut.c1)=0.559 v(xdut.c2)=0.559 v(xdut.g0)=0.5 v(vref)=0.206

.control
* Run one point at each frequency, so that none is rounded, and print it in its own plot
ac lin 1 10k 10k
let psrr_10k_db = -db(v(vref)/v(vdd))
let f_10k_hz = real(frequency)
print psrr_10k_db f_10k_hz

ac lin 1 10 10
let psrr_10_db = -db(v(vref)/v(vdd))
print psrr_10_db

ac lin 1 1k 1k
let psrr_1k_db = -db(v(vref)/v(vdd))
print psrr_1k_db

ac lin 1 100k 100k
let psrr_100k_db = -db(v(vref)/v(vdd))
print psrr_100k_db
.endc
.end
