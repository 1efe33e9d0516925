Hold loop at low follower currents
.include ../circuits/hold_pair.spice
.include ../circuits/hold_ota.spice
.include ../circuits/crossing_kick.spice
.include ../circuits/cross_comp.spice

.param vdd=5 vddl=1.8
.param ifol=10n
.param gwire=0.2u
.param ipk=2n
.param rate=90
.param tpre=3m
.param vstart={3.4 - tpre*rate}
.param tturn={tpre}
.param tstop={tturn + 1m}

vdd vdd 0 {vdd}
vref vref_src 0 2.5
rref vref_src vref 1k

* loop gain: follower current ifol, 100 nA wire slope and capacitance, both directions
vsn_ac sn_ac 0 2.5
vch_ac ch_ac 0 {vdd}
vchb_ac chb_ac 0 0
vlow low 0 0
vhigh high 0 {vdd}
ibo1 vdd ib_ota1 1u
ibk1 vdd ib_kick1 1u
ibx1 vdd ib_xcmp1 1u
xpair1 vdd 0 vg1 sp1 hold_pair
xota1 vdd 0 vref spin1 vg1 ib_ota1 isns1 hold_ota
xkick1 vdd 0 vref vg1 ch_ac chb_ac low high ib_kick1 isns1 crossing_kick
xcmp1 vdd 0 vg1 vref ib_xcmp1 xflag1 xflag_b1 cross_comp
cpad1 sp1 0 0.5p
cw_fault_stand_in_n1 vg1 0 30f
cw_fault_stand_in_p1 vg1 0 30f
iwire1 sp1 0 {ifol}
gwire1 sp1 sn_ac sp1 sn_ac {gwire}
cwire1 sp1 sn_ac 5p
espin1 spin1 inj1 sp1 0 1
vinj1 inj1 0 dc 0 ac 1
ibo2 vdd ib_ota2 1u
ibk2 vdd ib_kick2 1u
ibx2 vdd ib_xcmp2 1u
xpair2 vdd 0 vg2 sp2 hold_pair
xota2 vdd 0 vref spin2 vg2 ib_ota2 isns2 hold_ota
xkick2 vdd 0 vref vg2 ch_ac chb_ac low high ib_kick2 isns2 crossing_kick
xcmp2 vdd 0 vg2 vref ib_xcmp2 xflag2 xflag_b2 cross_comp
cpad2 sp2 0 0.5p
cw_fault_stand_in_n2 vg2 0 30f
cw_fault_stand_in_p2 vg2 0 30f
iwire2 0 sp2 {ifol}
gwire2 sp2 sn_ac sp2 sn_ac {gwire}
cwire2 sp2 sn_ac 5p
espin2 spin2 inj2 sp2 0 1
vinj2 inj2 0 dc 0 ac 1

* settling with a 2 nA wire up to the top turn and back
* Sweep the first 1 ms worth of ramp in 200 us, so that the wire's direction state starts
* on a rising sweep. The kick is armed from CH only after the wire has settled.
ibo3 vdd ib_ota3 1u
ibk3 vdd ib_kick3 1u
ibx3 vdd ib_xcmp3 1u
vsn sn_src 0 pwl(0 {vstart - rate*1e-3} 200u {vstart} {tturn} 3.4 {tturn + 1.8/rate} 1.6)
rsn sn_src sens_n 1k
vch ch_src 0 pwl(0 0 300u 0 {300u+50n} {vdd} {tturn} {vdd} {tturn+50n} 0)
vchb chb_src 0 pwl(0 {vdd} 300u {vdd} {300u+50n} 0 {tturn} 0 {tturn+50n} {vdd})
rch ch_src ch 1k
rchb chb_src ch_b 1k
.model wire nanowire ipk={ipk}
nsens sens_n sens_p wire
cpad3 sens_p 0 0.5p
xpair3 vdd 0 vg sens_p hold_pair
xota3 vdd 0 vref sens_p vg ib_ota3 isns hold_ota
xkick3 vdd 0 vref vg ch ch_b low high ib_kick3 isns crossing_kick
xcmp3 vdd 0 vg vref ib_xcmp3 xflag xflag_b cross_comp
cw_fault_stand_in_n3 vg 0 30f
cw_fault_stand_in_p3 vg 0 30f

.nodeset v(vg1)=2.9 v(sp1)=2.5 v(vg2)=1.9 v(sp2)=2.5 v(vg)=1.9 v(sens_p)=2.5
.option reltol=1e-4
.save v(sp1) v(spin1) v(sp2) v(spin2) v(vg) v(sens_p) v(sens_n) v(xflag) v(ch)

.control
let fail = 0

* phase margin at each follower current
foreach cur 3n 10n 30n
  alterparam ifol = $cur
  reset
  ac dec 40 1 1e9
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
  if ugf1 > 0
    let p1 = -1000
    meas ac p1 find ph1 at=ugf1
    if p1 > -999
      let pm = 180 + p1
      let ugf = ugf1
      echo "pm_src_$cur = $&pm"
      echo "ugf_src_hz_$cur = $&ugf"
    else
      let fail = 1
    end
  else
    echo "error: no unity-gain crossing, sourcing at $cur"
    let fail = 1
  end
  if ugf2 > 0
    let p2 = -1000
    meas ac p2 find ph2 at=ugf2
    if p2 > -999
      let pm = 180 + p2
      let ugf = ugf2
      echo "pm_snk_$cur = $&pm"
      echo "ugf_snk_hz_$cur = $&ugf"
    else
      let fail = 1
    end
  else
    echo "error: no unity-gain crossing, sinking at $cur"
    let fail = 1
  end
end

* settling of vg before the turn with the 2 nA wire
alterparam ifol = 10n
reset
tran 0.2u 4m 0 5u
let tturn = -1
meas tran tturn when v(ch)=2.5 fall=1
if tturn < 0
  echo "error: no turn"
  quit 1
end
let vg_pp = 0
let sp_dev = 0
let vg_turn = 0
let sp_turn = 0
meas tran vg_pp pp v(vg) from=tturn-1m to=tturn
meas tran sp_max max v(sens_p) from=tturn-1m to=tturn
meas tran sp_min min v(sens_p) from=tturn-1m to=tturn
meas tran vg_turn find v(vg) at=tturn
meas tran sp_turn find v(sens_p) at=tturn
meas tran vg_before find v(vg) at=tturn-0.5m
let vg_pp_mv = 1000*vg_pp
let sp_dev_mv = 1000*(sp_max - sp_min)
let sp_err_turn_mv = 1000*(sp_turn - 2.5)
let vg_drift_mv = 1000*(vg_turn - vg_before)
echo "vg_2n_turn = $&vg_turn"
echo "vg_2n_pp_last_ms_mv = $&vg_pp_mv"
echo "vg_2n_drift_last_half_ms_mv = $&vg_drift_mv"
echo "sp_2n_span_last_ms_mv = $&sp_dev_mv"
echo "sp_2n_err_turn_mv = $&sp_err_turn_mv"

* flag edges in the last ms before the turn
let xe = 0
let n = length(time)
let k = 1
let vxf = v(xflag)
while k < n
  if time[k] > tturn - 1m
    if time[k] < tturn
      if vxf[k-1] < 2.5
        if vxf[k] >= 2.5
          let xe = xe + 1
        end
      end
      if vxf[k-1] >= 2.5
        if vxf[k] < 2.5
          let xe = xe + 1
        end
      end
    end
  end
  let k = k + 1
end
echo "flag_edges_2n_last_ms = $&xe"
if fail > 0
  quit 1
end
.endc
.end
