Output noise of jia_bandgap's VREF: density at 1 kHz and the 0.1 to 10 Hz band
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

* Supply, the noise analysis's input source
Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref jia_bandgap
CL vref 0 {cl}

.nodeset v(xdut.v1)=0.764 v(xdut.b1)=0.641 v(xdut.b2)=0.764 v(xdut.c1)=0.559 v(xdut.c2)=0.559 v(xdut.g0)=0.5 v(vref)=0.206

.control
* Run one point at 1 kHz, so that no swept frequency is rounded. A one-point run writes its
* spectrum plot only (noise1), without a plot of integrated noise.
noise v(vref) vdd lin 1 1k 1k
let en_1k_nv = onoise_spectrum*1e9
let f_1k_hz = frequency
print en_1k_nv f_1k_hz

* Integrate the 0.1 to 10 Hz band: ngspice's own integral, onoise_total of the plot of integrated
* noise (noise3), which the run leaves current
noise v(vref) vdd dec 20 0.1 10
let vpp_01_10_uv = 6*onoise_total*1e6
print vpp_01_10_uv
.endc
.end
