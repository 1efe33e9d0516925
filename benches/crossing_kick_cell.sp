Crossing kick trigger currents, forward and backward

* supply, reference and bias
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 10
vref vref 0 2.5
ibias vdd ib 1u

* VG held at VREF, where both follower replicas open the gate, so that the kick's
* current shows in vvg as soon as it starts
vvg vg 0 2.5
xkick vdd 0 vref vg ch ch_b test_h test_hb ib isns crossing_kick

* Four halves, normal mode then test mode: CH rises at 20 us and 1020 us and falls at
* 500 us and 1500 us. Each window closes within 300 us of its edge, and then the OTA's
* error current is ramped at 1 nA/us, out of isns on a rising half and into it on a
* falling half.
vch ch 0 pwl(0 0 20u 0 20.01u {vdd} 500u {vdd} 500.01u 0 1020u 0 1020.01u {vdd} 1500u {vdd} 1500.01u 0)
vch_b ch_b 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 500u 0 500.01u {vdd} 1020u {vdd} 1020.01u 0 1500u 0 1500.01u {vdd})
vtest test_h 0 pwl(0 0 960u 0 960.01u {vdd})
vtest_b test_hb 0 pwl(0 {vdd} 960u {vdd} 960.01u 0)
iisns 0 isns_src pwl(0 0 350u 0 500u -150n 510u 0 830u 0 980u 150n 990u 0
+ 1350u 0 1500u -150n 1510u 0 1830u 0 1980u 150n)
visns isns_src isns 0

.options method=gear
.save v(ch) i(vvg) i(visns)
.tran 0.1u 2010u 0 0.5u

.control
run
let ikick = i(vvg)

* kick start in each half, where VG's current passes a quarter of 2 uA
let t_fwd = -1
let t_bwd = -1
let t_test_fwd = -1
let t_test_bwd = -1
meas tran t_fwd when ikick=-0.5u fall=1 from=350u to=500u
meas tran t_bwd when ikick=0.5u rise=1 from=830u to=980u
meas tran t_test_fwd when ikick=-0.5u fall=1 from=1350u to=1500u
meas tran t_test_bwd when ikick=0.5u rise=1 from=1830u to=1980u
if t_fwd < 0 | t_bwd < 0 | t_test_fwd < 0 | t_test_bwd < 0
  echo "error: the kick did not start in every half"
  quit 1
end

* no kick may run before its ramp
meas tran i_idle_fwd find ikick at=345u
meas tran i_idle_bwd find ikick at=825u
meas tran i_idle_test_fwd find ikick at=1345u
meas tran i_idle_test_bwd find ikick at=1825u
let i_idle_na = 1e9*abs(i_idle_fwd)
if abs(i_idle_bwd) > abs(i_idle_fwd)
  let i_idle_na = 1e9*abs(i_idle_bwd)
end
let i_idle_test_na = 1e9*abs(i_idle_test_fwd)
if abs(i_idle_test_bwd) > abs(i_idle_test_fwd)
  let i_idle_test_na = 1e9*abs(i_idle_test_bwd)
end
echo "i_idle_na = $&i_idle_na"
echo "i_idle_test_na = $&i_idle_test_na"
if i_idle_na > 200 | i_idle_test_na > 200
  echo "error: a kick ran before its trigger ramp"
  quit 1
end

* error current at each start
meas tran i_fwd find i(visns) at=t_fwd
meas tran i_bwd find i(visns) at=t_bwd
meas tran i_test_fwd find i(visns) at=t_test_fwd
meas tran i_test_bwd find i(visns) at=t_test_bwd
let ith_fwd_na = -1e9*i_fwd
let ith_bwd_na = 1e9*i_bwd
let ith_test_fwd_na = -1e9*i_test_fwd
let ith_test_bwd_na = 1e9*i_test_bwd
echo "ith_fwd_na = $&ith_fwd_na"
echo "ith_bwd_na = $&ith_bwd_na"
echo "ith_test_fwd_na = $&ith_test_fwd_na"
echo "ith_test_bwd_na = $&ith_test_bwd_na"
if ith_fwd_na <= 0 | ith_bwd_na <= 0 | ith_test_fwd_na <= 0 | ith_test_bwd_na <= 0
  echo "error: a kick started on the wrong side of its rest current"
  quit 1
end

* kick current 20 us after each start
let tk_fwd = t_fwd + 20u
let tk_bwd = t_bwd + 20u
let tk_test_fwd = t_test_fwd + 20u
let tk_test_bwd = t_test_bwd + 20u
meas tran k_fwd find ikick at=tk_fwd
meas tran k_bwd find ikick at=tk_bwd
meas tran k_test_fwd find ikick at=tk_test_fwd
meas tran k_test_bwd find ikick at=tk_test_bwd
let kick_dn_ua = -1e6*k_fwd
let kick_up_ua = 1e6*k_bwd
let kick_test_dn_ua = -1e6*k_test_fwd
let kick_test_up_ua = 1e6*k_test_bwd
echo "kick_dn_ua = $&kick_dn_ua"
echo "kick_up_ua = $&kick_up_ua"
echo "kick_test_dn_ua = $&kick_test_dn_ua"
echo "kick_test_up_ua = $&kick_test_up_ua"

* smaller over larger threshold, normal and test mode under one name
let ratio = ith_fwd_na/ith_bwd_na
if ratio > 1
  let ratio = 1/ratio
end
let ratio_test = ith_test_fwd_na/ith_test_bwd_na
if ratio_test > 1
  let ratio_test = 1/ratio_test
end
echo "trigger_ratio = $&ratio"
echo "trigger_ratio = $&ratio_test"
.endc
.end
