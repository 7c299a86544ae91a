Operating point of jia_bandgap: VREF, supply current and the start-up injector's current
.param vdd=1.2 cl=10p
* The sense string of jia_startup: su_sense_units bars of the rppd unit bar
.param su_sense_units=40 rppd_w=1u rppd_l=9.3u
.csparam su_sense_units={su_sense_units}
* Replica bar's test current
.param i_bar=100n
.csparam i_bar={i_bar}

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

* Replica of one sense bar, its low end held at V1 so that it sees the string's body bias.
* It has supplies of its own so that iq_ua stays the core's.
Ebar bar_lo 0 xdut.v1 0 1
Ibar bar_lo bar_hi dc {i_bar}
Xbar bar_hi bar_lo 0 rppd w={rppd_w} l={rppd_l} b=0 m=1

.nodeset v(xdut.v1)=0.764 v(xdut.b1)=0.641 v(xdut.b2)=0.764 v(xdut.c1)=0.559 v(xdut.c2)=0.559 v(xdut.g0)=0.5 v(vref)=0.206

.control
op
let vref_mv = v(vref)*1e3
let iq_ua = -i(vdd)*1e6
let r_bar_ohm = (v(bar_hi) - v(bar_lo))/i_bar
let r_sense_ohm = r_bar_ohm*su_sense_units
let i_startup_na = (v(xdut.xstartup.inj) - v(xdut.v1))/r_sense_ohm*1e9
print vref_mv iq_ua i_startup_na r_bar_ohm r_sense_ohm
.endc
.end
