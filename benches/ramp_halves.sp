Ramp halves, ramp blocks alone

.param vdd=5 vddl=1.8

.include ramp_fixture.spice

.save v(ch) v(vcap) v(vdd)
.tran 10u 64m 0 5u

.control
run

* CH edges of one period
let vhalf = v(vdd)[length(time) - 1] / 2
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(ch)=$&vhalf rise=1
meas tran t2 when v(ch)=$&vhalf fall=1
meas tran t3 when v(ch)=$&vhalf rise=2
if t1 < 0
  echo "error: no CH rise starts the period"
  quit 1
end
if t2 < t1
  echo "error: no CH fall ends the rising half"
  quit 1
end
if t3 < t2
  echo "error: no CH rise ends the falling half"
  quit 1
end

* half lengths and span
let t_up_ms = (t2 - t1) * 1e3
let t_dn_ms = (t3 - t2) * 1e3
meas tran vtop max v(vcap) from=t1 to=t3
meas tran vbottom min v(vcap) from=t1 to=t3
let span_mv = (vtop - vbottom) * 1e3
echo "t_up_ms = $&t_up_ms"
echo "t_dn_ms = $&t_dn_ms"
echo "span_mv = $&span_mv"

* Rerun one period with TEST high from the start, with the same mismatch draw
let vtest_level = v(vdd)[length(time) - 1]
alter vtest dc = $&vtest_level
tran 10u 18m 0 5u
let test_vhalf = v(vdd)[length(time) - 1] / 2
let test_t1 = -1
let test_t2 = -1
let test_t3 = -1
meas tran test_t1 when v(ch)=$&test_vhalf rise=1
meas tran test_t2 when v(ch)=$&test_vhalf fall=1
meas tran test_t3 when v(ch)=$&test_vhalf rise=2
if test_t1 < 0
  echo "error: no CH rise starts the test period"
  quit 1
end
if test_t2 < test_t1
  echo "error: no CH fall ends the rising test half"
  quit 1
end
if test_t3 < test_t2
  echo "error: no CH rise ends the falling test half"
  quit 1
end
let test_up_ms = (test_t2 - test_t1) * 1e3
let test_dn_ms = (test_t3 - test_t2) * 1e3
echo "test_up_ms = $&test_up_ms"
echo "test_dn_ms = $&test_dn_ms"
.endc

.end
