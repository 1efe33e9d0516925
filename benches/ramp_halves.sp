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
.endc

.end
