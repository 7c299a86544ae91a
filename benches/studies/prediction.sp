Prediction check of the bandgap core: op, noise at 1 kHz and temperature sweep at tt
.param vdd=1.2 cl=10p
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include jia_qarray.spice
.include jia_rarray.spice
.include jia_amp.spice
.include jia_startup.spice
.include jia_bandgap.spice

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref jia_bandgap
CL vref 0 {cl}

* Seed the running state, because the zero-current state is a solution too
* Keep every node off the floor, because some ops of the npn units turn NaN without a shunt
.option rshunt=1e12
.nodeset v(xdut.v1)=0.764 v(xdut.b1)=0.641 v(vref)=0.206

.control
option temp=27
op
let vref_mv = v(vref) * 1e3
let iq_ua = -i(vdd) * 1e6
print vref_mv iq_ua
* Noise at 1 kHz, every device's part kept by the summary argument
noise v(vref) vdd dec 1 1k 1k 1
setplot noise1
set filetype=ascii
write noise.raw all
dc temp -20 105 1
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(xdut.b1) v(xdut.b2) v(vref)
.endc
.end
