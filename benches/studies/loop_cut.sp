R2-1 study: where the Tian probe cuts a loop with a Miller capacitor (behavioural, no kit devices)
* Linear model of the core's loop. The amplifier is a transconductance gma into g0 (rg, cg); M0 is a
* transconductance gm0 from its gate into v1 (rv, cv), an inverting local gain A = gm0 rv = 2; Cc runs
* from g0 to v1; the return path from v1 to the amplifier's input s has two poles at fp (the excess phase
* of the C1/C2 and VREF nodes), set so that the main loop has about 35 degrees of margin.
* Three copies of the model:
*   (a) Tian pair in the wire g0 -> M0's gate, Cc left on g0 (the cut at M0's gate alone)
*   (b) Tian pair in the same wire, Cc's plate moved with M0's gate (the cut at the amplifier's output)
*   (c) return ratio of gma, its control driven from a test source (the main loop itself)
* Ideal elements: this is a study and never goes into a signed-off cell.
.param gma=10u rg=10meg cg=0.1p gm0=100u rv=20k cv=1p cc=2p fp=900k rp=1k

.subckt loopmodel g0 gate cctop st s
Gamp 0 g0 st 0 {gma}
Rg g0 0 {rg}
Cg g0 0 {cg}
Gm0 v1 0 gate 0 {gm0}
Rv v1 0 {rv}
Cv v1 0 {cv}
Cc cctop v1 {cc}
Ep2 n1 0 v1 0 1
Rp2 n1 s1 {rp}
Cp2 s1 0 {1/(6.2832*rp*fp)}
Ep3 n2 0 s1 0 1
Rp3 n2 s {rp}
Cp3 s 0 {1/(6.2832*rp*fp)}
.ends loopmodel

* (a) cut at M0's gate only
Xa g0_a gate_a g0_a s_a s_a loopmodel
Vi_a x_a g0_a dc 0 ac 0
Ii_a 0 x_a dc 0 ac 0
Rw_a x_a gate_a 1m
* (b) cut with Cc's plate on the probe node
Xb g0_b gate_b gate_b s_b s_b loopmodel
Vi_b x_b g0_b dc 0 ac 0
Ii_b 0 x_b dc 0 ac 0
Rw_b x_b gate_b 1m
* (c) return ratio of gma
Xc g0_c g0_c g0_c st_c s_c loopmodel
Vst st_c 0 dc 0 ac 1

.control
set num_threads=1
* run 1: voltage injection; run 2: current injection (Tian, two AC runs)
alter vi_a acmag=1
alter vi_b acmag=1
ac dec 100 10 1g
alter vi_a acmag=0
alter vi_b acmag=0
alter ii_a acmag=1
alter ii_b acmag=1
ac dec 100 10 1g
let t_a = -1/(1-1/(2*(ac1.i(vi_a)*ac2.v(x_a)-ac1.v(x_a)*ac2.i(vi_a))+ac1.v(x_a)+ac2.i(vi_a)))
let t_b = -1/(1-1/(2*(ac1.i(vi_b)*ac2.v(x_b)-ac1.v(x_b)*ac2.i(vi_b))+ac1.v(x_b)+ac2.i(vi_b)))
let t_c = -ac1.v(s_c)
let mag_a = abs(t_a)
let mag_b = abs(t_b)
let mag_c = abs(t_c)
let ph_a = 180 + ph(t_a)*180/pi
let ph_b = 180 + ph(t_b)*180/pi
let ph_c = 180 + ph(t_c)*180/pi
meas ac ugf_gate_cut_hz when mag_a=1
meas ac ugf_amp_cut_hz when mag_b=1
meas ac ugf_return_ratio_hz when mag_c=1
meas ac pm_gate_cut_deg find ph_a when mag_a=1
meas ac pm_amp_cut_deg find ph_b when mag_b=1
meas ac pm_return_ratio_deg find ph_c when mag_c=1
let dc_gain_return_ratio = mag_c[0]
print dc_gain_return_ratio
.endc
.end
