XFLAG jitter estimated from the noise at a crossing
.include ../circuits/hold_pair.spice
.include ../circuits/hold_ota.spice
.include ../circuits/cross_comp.spice
.include ../circuits/fault_comp.spice

.param vdd=5 vddl=1.8
* follower current where tracking ends, and the 100 nA wire's slope at its crossing
.param ifol=30n gwire=0.2u

* supplies, references and bias
vdd vdd 0 {vdd}
vref vref_src 0 dc 2.5 ac 1
rref vref_src vref 1k
vsn sens_n 0 2.5
ibo vdd ib_ota 1u
ibx vdd ib_xcmp 1u
ibfn vdd ib_fltn 1u
ibfp vdd ib_fltp 1u

* hold core with the fault comparators on VG
* The kick is left out: it is idle while the loop tracks, and its sense input is held here.
xpair vdd 0 vg sp hold_pair
xota vdd 0 vref sp vg ib_ota isns hold_ota
visns isns_src 0 2.5
risns isns_src isns 10k
xcmp vdd 0 vg vref ib_xcmp xflag xflag_b cross_comp
xfault vdd 0 vref vg ib_fltn ib_fltp fault_n fault_p fault_comp

* wire linearised at its crossing, with its capacitance and the pad
cpad sp 0 0.5p
iwire sp 0 {ifol}
gwire sp sens_n sp sens_n {gwire}
cwire sp sens_n 5p

.nodeset v(vg)=3.2 v(sp)=2.5
* Use the sparse solver, because KLU breaks .noise
.options sparse

.control
op

* Sum the error noise at SENS_P over the whole band
noise v(sp) vref dec 20 0.1 100meg
setplot noise2
let u_rms_uv = onoise_total * 1e6
echo "u_rms_uv = $&u_rms_uv"

* Sum the noise at VG up to the crossing comparator's bandwidth
let fc = 1 / (2 * 3.14159265 * 0.4e-6)
noise v(vg) vref dec 20 0.1 $&fc
setplot noise4
let vg_rms_uv = onoise_total * 1e6
echo "vg_rms_uv = $&vg_rms_uv"

* Turn noise into timing at 90 V/s
* The trigger's error grows at the ramp rate once tracking ends, so its jitter in mV of ramp
* equals the error noise. VG crosses VREF at the kick's slew, about 2 uA into 7.5 pF.
let rate = 90
let kick_slope = 2e-6 / 7.5e-12
let trigger_jitter_us = noise2.u_rms_uv / rate
let trigger_jitter_mv = noise2.u_rms_uv * 1e-3
let comparator_jitter_ns = vg_rms_uv * 1e-6 / kick_slope * 1e9
let comparator_jitter_mv = rate * vg_rms_uv * 1e-6 / kick_slope * 1e3
echo "trigger_jitter_us = $&trigger_jitter_us"
echo "trigger_jitter_mv = $&trigger_jitter_mv"
echo "comparator_jitter_ns = $&comparator_jitter_ns"
echo "comparator_jitter_mv = $&comparator_jitter_mv"
.endc
.end
