Hold loop gain, both current directions
.include ../circuits/hold_pair.spice
.include ../circuits/hold_ota.spice
.include ../circuits/crossing_kick.spice
.include ../circuits/cross_comp.spice
.include ../circuits/fault_comp.spice

.param vdd=5 vddl=1.8
.param isens=1u
.param gwire={isens/0.5}

* supplies and references
vdd vdd 0 {vdd}
vref vref_src 0 2.5
rref vref_src vref 1k
vsn sens_n 0 2.5

* rising half, test mode off
vch ch 0 {vdd}
vchb ch_b 0 0
vth test_h 0 0
vthb test_hb 0 {vdd}

* sourcing loop: the NMOS follower drives the wire
* Break the loop at the OTA's inverting input, a gate: a unity copy of sp closes it at DC and the
* series source injects at AC, so T = -v(sp)/v(spin).
ibo1 vdd ib_ota1 1u
ibk1 vdd ib_kick1 1u
ibx1 vdd ib_xcmp1 1u
xpair1 vdd 0 vg1 sp1 hold_pair
xota1 vdd 0 vref spin1 vg1 ib_ota1 isns1 hold_ota
xkick1 vdd 0 vref vg1 ch ch_b test_h test_hb ib_kick1 isns1 crossing_kick
xcmp1 vdd 0 vg1 vref ib_xcmp1 xflag1 xflag_b1 cross_comp
cpad1 sp1 0 0.5p
ibfn1 vdd ib_fltn1 1u
ibfp1 vdd ib_fltp1 1u
xfault1 vdd 0 sp1 vg1 ib_fltn1 ib_fltp1 fault_n1 fault_p1 fault_comp
iwire1 sp1 0 {isens}
gwire1 sp1 sens_n sp1 sens_n {gwire}
cwire1 sp1 sens_n 5p
espin1 spin1 inj1 sp1 0 1
vinj1 inj1 0 dc 0 ac 1

* sinking loop: the PMOS follower drives the wire
ibo2 vdd ib_ota2 1u
ibk2 vdd ib_kick2 1u
ibx2 vdd ib_xcmp2 1u
xpair2 vdd 0 vg2 sp2 hold_pair
xota2 vdd 0 vref spin2 vg2 ib_ota2 isns2 hold_ota
xkick2 vdd 0 vref vg2 ch ch_b test_h test_hb ib_kick2 isns2 crossing_kick
xcmp2 vdd 0 vg2 vref ib_xcmp2 xflag2 xflag_b2 cross_comp
cpad2 sp2 0 0.5p
ibfn2 vdd ib_fltn2 1u
ibfp2 vdd ib_fltp2 1u
xfault2 vdd 0 sp2 vg2 ib_fltn2 ib_fltp2 fault_n2 fault_p2 fault_comp
iwire2 0 sp2 {isens}
gwire2 sp2 sens_n sp2 sens_n {gwire}
cwire2 sp2 sens_n 5p
espin2 spin2 inj2 sp2 0 1
vinj2 inj2 0 dc 0 ac 1

* start both loops near their followers' operating points
.nodeset v(vg1)=3.2 v(sp1)=2.5 v(vg2)=1.8 v(sp2)=2.5

.save v(sp1) v(spin1) v(sp2) v(spin2) v(vg1) v(vg2) v(vref)

.control
* Take the operating point from 0.3 ms of transient with the supplies on, in 5 us steps, and no
* gmin or source stepping, which find no solution among the kick's and comparators' latches.
* The run fails when SENS_P ends more than 5 mV off VREF.
optran 0 0 0 5u 0.3m 0
set op_ok = 0
op
if abs(v(sp1) - v(vref)) < 5e-3
  if abs(v(sp2) - v(vref)) < 5e-3
    set op_ok = 1
  end
end
echo "op: vg_src = $&v(vg1) sp_src = $&v(sp1) vg_snk = $&v(vg2) sp_snk = $&v(sp2)"
if $op_ok = 0
  echo "error: no operating point with SENS_P at VREF"
  quit 1
end
ac dec 20 1 1e9

* loop gain T = -v(sp)/v(spin), phase margin at |T| = 1
let fail = 0
let t1 = -v(sp1)/v(spin1)
let t2 = -v(sp2)/v(spin2)
let mag1 = db(t1)
let mag2 = db(t2)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)
let ugf1 = -1
let ugf2 = -1
meas ac ugf1 when mag1=0 fall=1
meas ac ugf2 when mag2=0 fall=1
if ugf1 < 0
  echo "error: no unity-gain crossing, sourcing"
  let fail = 1
end
if ugf2 < 0
  echo "error: no unity-gain crossing, sinking"
  let fail = 1
end
if fail = 0
  let p1 = -1000
  let p2 = -1000
  meas ac p1 find ph1 at=ugf1
  meas ac p2 find ph2 at=ugf2
  if p1 < -999
    let fail = 1
  end
  if p2 < -999
    let fail = 1
  end
end
if fail = 0
  let pm_src = 180 + p1
  let pm_snk = 180 + p2
  let pm_deg = pm_src
  let ugf_hz = ugf1
  if pm_snk < pm_src
    let pm_deg = pm_snk
    let ugf_hz = ugf2
  end
  let ugf_src_hz = ugf1
  let ugf_snk_hz = ugf2
  let dc_gain_src_db = mag1[0]
  let dc_gain_snk_db = mag2[0]
  echo "pm_src = $&pm_src"
  echo "pm_snk = $&pm_snk"
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
  echo "ugf_src_hz = $&ugf_src_hz"
  echo "ugf_snk_hz = $&ugf_snk_hz"
  echo "dc_gain_src_db = $&dc_gain_src_db"
  echo "dc_gain_snk_db = $&dc_gain_snk_db"
else
  echo "error: loop gain measurement failed"
  quit 1
end
.endc
.end
