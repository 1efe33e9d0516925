Hold core crossings
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/hold_pair.spice
.include ../circuits/hold_ota.spice
.include ../circuits/crossing_kick.spice
.include ../circuits/cross_comp.spice

.param vdd=5 vddl=1.8
* sensor peak; test=1 puts the 1 MOhm resistor in place of the wire at 360 V/s, test_h high
.param ipk=1u test=0

* sweep: 90 V/s on the wire, 360 V/s on the test resistor
.param rate={test ? 360 : 90}
.param vcross={test ? 0 : 0.3}
.param vstart={2.5 + vcross - (test ? 1e-3 : 3e-3)*rate}
.param tturn={(3.4 - vstart)/rate}
.param tstop={tturn + (0.9 + vcross)/rate + 1e-3}
.param rwire={test ? 1e6 : 1e15}
.param ipk_wire={test ? 1e-15 : ipk}
.param c_wire={test ? 0 : 5e-12}

* supplies, one per block
vdd_ota vdd_ota 0 {vdd}
vdd_kick vdd_kick 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}
vdd_pair vdd_pair 0 {vdd}
vdd_bench vdd 0 {vdd}

* references and bias
vref vref_src 0 2.5
rref vref_src vref 1k
ibo vdd ib_ota 1u
ibk vdd ib_kick 1u
ibx vdd ib_xcmp 1u

* ramp at sens_n, rising half first
* Sweep the first 1 ms worth of ramp in 200 us, so that the wire's direction state starts
* on a rising sweep instead of undecided at the operating point.
vsn sn_src 0 pwl(0 {vstart - rate*1e-3} 200u {vstart} {tturn} 3.4 {tturn + 1.8/rate} 1.6)
rsn sn_src sens_n 1k

* half direction: the rising half starts 300 us in, after the wire state has settled,
* and the falling half at the turn
vch ch_src 0 pwl(0 0 300u 0 {300u+50n} {vdd} {tturn} {vdd} {tturn+50n} 0)
vchb chb_src 0 pwl(0 {vdd} 300u {vdd} {300u+50n} 0 {tturn} 0 {tturn+50n} {vdd})
rch ch_src ch 1k
rchb chb_src ch_b 1k
vth th_src 0 {test ? vdd : 0}
vthb thb_src 0 {test ? 0 : vdd}
rth th_src test_h 1k
rthb thb_src test_hb 1k

* sensor or test resistor, and the pad
vmode mode 0 {test}
.model wire nanowire ipk={ipk_wire} cwire={c_wire}
nsens sens_n sens_p wire
rtest sens_n sens_p {rwire}
cpad sens_p 0 0.5p

* core
xpair vdd_pair 0 vg sens_p hold_pair
xota vdd_ota 0 vref sens_p vg ib_ota isns hold_ota
xkick vdd_kick 0 vg ch ch_b xflag xflag_b test_h test_hb ib_kick isns crossing_kick
xcmp vdd_cmp 0 vg vref ib_xcmp xflag xflag_b cross_comp

* fault comparator inputs
cw_fault_stand_in_n vg 0 30f
cw_fault_stand_in_p vg 0 30f

* kick activity flags
bkdn kdn 0 v=v(xkick.dn) > 2.5 ? 1 : 0
bkup kup 0 v=v(xkick.upb) < 2.5 ? 1 : 0

.nodeset v(vg)=3.1 v(sens_p)=2.5 v(xflag)=0 v(xflag_b)={vdd}

.save v(mode) v(ch) v(sens_n) v(sens_p) v(vg) v(xflag) v(kdn) v(kup) i(vdd_ota) i(vdd_kick) i(vdd_cmp)
* Tighten reltol: with the default the wire's direction state can jump to its other branch
* in one step at the kick's onset, which no real current could do.
.option reltol=1e-4
.tran 0.1u {tstop} 0 2u

.control
echo "core_tb: transient, ipk and mode as set in .param"
run
echo "core_tb: measuring"
let fail = 0
let vw = v(sens_n) - v(sens_p)
let tstop = time[length(time)-1]
let tturn = -1
meas tran tturn when v(ch)=2.5 fall=1
if tturn < 0
  echo "error: no turn"
  quit 1
end
let vcross = 0.3
if v(mode)[0] > 0.5
  let vcross = 0
end

* count flag edges after the rising half starts
let nrise = 0
let nfall = 0
let n = length(time)
let k = 1
let vxf = v(xflag)
while k < n
  if time[k] < 300u
    let k = k + 1
    continue
  end
  if vxf[k-1] < 2.5
    if vxf[k] >= 2.5
      let nrise = nrise + 1
    end
  end
  if vxf[k-1] >= 2.5
    if vxf[k] < 2.5
      let nfall = nfall + 1
    end
  end
  let k = k + 1
end
let flag_edges = nrise + nfall
echo "flag_edges = $&flag_edges"

* forward crossing: first flag rise
let t_f = -1
meas tran t_f when v(xflag)=2.5 rise=1 from=300u
if t_f < 0
  echo "error: no forward flag edge"
  let fail = 1
else
  let vw_f = 0
  meas tran vw_f find vw at=t_f
  let vw_f_mv = 1000*vw_f
  let shift_f_mv = 1000*(vw_f - vcross)
  echo "vw_fwd_mv = $&vw_f_mv"
  echo "shift_fwd_mv = $&shift_f_mv"
  let sn_f = 0
  meas tran sn_f find v(sens_n) at=t_f
  let read_shift_f_mv = 1000*(sn_f - 2.5 - vcross)
  echo "read_shift_fwd_mv = $&read_shift_f_mv"
  let kick_f = 0
  meas tran kick_f integ v(kdn) from=300u to=tturn
  let kick_f_us = 1e6*kick_f
  echo "kick_fwd_us = $&kick_f_us"
  let kon = -1
  meas tran kon when v(kdn)=0.5 rise=last from=300u to=t_f
  if kon > 0
    let kick_to_flag_us = 1e6*(t_f - kon)
    echo "kick_to_flag_fwd_us = $&kick_to_flag_us"
  end

* rebound of vg after the edge: largest rise above its running minimum within 1 ms
  let vgv = v(vg)
  let vmin = 10
  let over = 0
  let k = 0
  while k < n
    if time[k] >= t_f
      if time[k] <= t_f + 1e-3
        if vgv[k] < vmin
          let vmin = vgv[k]
        end
        if vgv[k] - vmin > over
          let over = vgv[k] - vmin
        end
      end
    end
    let k = k + 1
  end
  let over_mv = 1000*over
  echo "vg_overshoot_fwd_mv = $&over_mv"
end

* backward crossing: first flag fall
let t_b = -1
meas tran t_b when v(xflag)=2.5 fall=1 from=tturn
if t_b < 0
  echo "error: no backward flag edge"
  let fail = 1
else
  let vw_b = 0
  meas tran vw_b find vw at=t_b
  let vw_b_mv = 1000*vw_b
  let shift_b_mv = -1000*(vw_b + vcross)
  echo "vw_bwd_mv = $&vw_b_mv"
  echo "shift_bwd_mv = $&shift_b_mv"
  let sn_b = 0
  meas tran sn_b find v(sens_n) at=t_b
  let read_shift_b_mv = -1000*(sn_b - 2.5 + vcross)
  echo "read_shift_bwd_mv = $&read_shift_b_mv"
  let kick_b = 0
  meas tran kick_b integ v(kup) from=tturn to=tstop
  let kick_b_us = 1e6*kick_b
  echo "kick_bwd_us = $&kick_b_us"
  let kon = -1
  meas tran kon when v(kup)=0.5 rise=last from=tturn to=t_b
  if kon > 0
    let kick_to_flag_us = 1e6*(t_b - kon)
    echo "kick_to_flag_bwd_us = $&kick_to_flag_us"
  end
  let vgv = v(vg)
  let vmax = -10
  let over = 0
  let k = 0
  while k < n
    if time[k] >= t_b
      if time[k] <= t_b + 1e-3
        if vgv[k] > vmax
          let vmax = vgv[k]
        end
        if vmax - vgv[k] > over
          let over = vmax - vgv[k]
        end
      end
    end
    let k = k + 1
  end
  let over_mv = 1000*over
  echo "vg_overshoot_bwd_mv = $&over_mv"
end

* supply currents, mean over the run
let iota = 0
let ikick = 0
let icmp = 0
meas tran iota avg i(vdd_ota) from=0 to=tstop
meas tran ikick avg i(vdd_kick) from=0 to=tstop
meas tran icmp avg i(vdd_cmp) from=0 to=tstop
let idd_ota_ua = -1e6*iota
let idd_kick_ua = -1e6*ikick
let idd_cmp_ua = -1e6*icmp
let idd_core_ua = idd_ota_ua + idd_kick_ua + idd_cmp_ua
echo "idd_ota_ua = $&idd_ota_ua"
echo "idd_kick_ua = $&idd_kick_ua"
echo "idd_cmp_ua = $&idd_cmp_ua"
echo "idd_core_ua = $&idd_core_ua"
if fail > 0
  quit 1
end
.endc
.end
