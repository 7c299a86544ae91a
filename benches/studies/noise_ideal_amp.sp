Noise of the reverse-bandgap core with an ideal amplifier (study, tt, 27 C)
.param en_nv=32 m0_w=4u m0_l=2u vdd=1.2 temp=27
.param a_amp=1e5 g0_offset=0.47 cl=10p
* Ren's thermal noise is the amplifier's input noise En
.param ren='(en_nv*1e-9)**2/(4*1.380649e-23*(temp+273.15))'

.temp {temp}
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include jia_qarray.spice
.include jia_rarray.spice

* The amplifier, Ren and the sense sources are ideal elements for this study and never go into a signed-off cell.

* Supply, the noise analysis's input source
Vdd vdd 0 dc {vdd} ac 1

* M0, with a sense source at its source
Vm0 vdd m0s dc 0
XM0 v1 g0 m0s vdd sg13_lv_pmos w={m0_w} l={m0_l}

* Arrays, with sense sources in the collector and emitter wires
Xrarray v1 b1 c1 c2 b2 vref 0 jia_rarray
Xqarray c1q b1 c2q b2 vrefq 0 jia_qarray
Vc1 c1 c1q dc 0
Vc2 c2 c2q dc 0
Ve2 vrefq vref dc 0

* Amplifier, g0 = g0_offset + a_amp (v(c2) - v(c1)), its input noise in Ren alone.
* The input current noise In is zero (MOS gates), so nothing else at the input is noisy.
* The output is clamped to the rails because without the clamp the operating point settles at g0 near
* 18 V, where M0 is off and its drain leakage alone feeds V1.
Ren c1 c1r {ren}
Vamp c1r c1a dc 0 ac 0
Eamp g0 0 table {g0_offset + a_amp*(v(c2) - v(c1a))} = (0, 0) ({vdd}, {vdd})

* Load, and a test current across R3b (VSS to VREF) for the ac run
CL vref 0 {cl}
Ir3b 0 vref dc 0 ac 0

* Start from the sized operating point: the zero-current state is stable
.nodeset v(v1)=0.764 v(b1)=0.641 v(b2)=0.764 v(c1)=0.559 v(c2)=0.559 v(vref)=0.206 v(g0)=0.48

.control
* Print the operating point
op
let vref_mv = v(vref)*1e3
let v1_mv = v(v1)*1e3
let g0_mv = v(g0)*1e3
let ic1_ua = i(vc1)*1e6
let ic2_ua = i(vc2)*1e6
let ie2_ua = i(ve2)*1e6
let i_m0_ua = i(vm0)*1e6
let r3b_ohm = v(vref)/i(ve2)
let ren_ohm = @ren[resistance]
print vref_mv v1_mv g0_mv ic1_ua ic2_ua ie2_ua i_m0_ua r3b_ohm ren_ohm

* Run the noise analysis with every device's own contribution kept
noise v(vref) vdd dec 1 10 1k 1
setplot noise1

* Write the per-device densities (V/rtHz) as an ASCII raw file, because several of the kit's noise
* source names hold spaces, which a wrdata header cannot carry
set filetype=ascii
write noise_devices.raw all

* Print the total output noise
let en_10_nv = onoise_spectrum[0]*1e9
let en_1k_nv = onoise_spectrum[2]*1e9
print en_10_nv en_1k_nv

* Drive the amplifier's input in series with Ren (V/V to VREF)
alter vdd acmag=0
alter vamp acmag=1
ac dec 1 10 1k
let amp_gain_10 = mag(v(vref))[0]
let amp_gain_1k = mag(v(vref))[2]
print amp_gain_10 amp_gain_1k

* Drive 1 A across R3b (V/A to VREF)
alter vamp acmag=0
alter ir3b acmag=1
ac dec 1 10 1k
let z_r3b_10_ohm = mag(v(vref))[0]
let z_r3b_1k_ohm = mag(v(vref))[2]
print z_r3b_10_ohm z_r3b_1k_ohm
.endc
.end
