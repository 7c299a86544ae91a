Line regulation of jia_bandgap's VREF over VDD from 1.14 to 1.32 V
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

Vdd vdd 0 dc {vdd}
Xdut vdd 0 vref jia_bandgap
CL vref 0 {cl}

.nodeset v(xdut.v1)=0.764 v(xdut.b1)=0.641 v(xdut.b2)=0.764 v(xdut.c1)=0.559 v(xdut.c2)=0.559 v(xdut.g0)=0.5 v(vref)=0.206

.control
dc vdd 1.14 1.32 0.01
let vref_min_mv = vecmin(v(vref))*1e3
let vref_max_mv = vecmax(v(vref))*1e3
let line_mv_per_v = (vref_max_mv - vref_min_mv)/0.18
print line_mv_per_v vref_min_mv vref_max_mv
.endc
.end
