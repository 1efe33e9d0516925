Crossing comparator hysteresis and delay

* supply, reference and bias
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 10
vref vref_src 0 2.5
rref vref_src vref 1k
ibias vdd ib 1u
vhalf half 0 {vdd/2}

* slow sweep for the thresholds, then edges at the kick's pace (0.35 V in 4 us)
vvg vg_src 0 pwl(0 2.7 1m 2.3 2m 2.7 2.1m 2.7 2.104m 2.35 2.2m 2.35 2.204m 2.7)
rvg vg_src vg 1k
xcmp vdd 0 vg vref ib xflag xflag_b cross_comp

* level shifter and kick inputs
cflag xflag 0 30f
cflag_b xflag_b 0 30f

.save v(vg) v(xflag) v(xflag_b) v(half)
.tran 10n 2.3m 0 20n

.control
run
let half = v(half)[0]
let t_r = -1
let t_f = -1
meas tran t_r when v(xflag)=half rise=1 from=0 to=1m
meas tran t_f when v(xflag)=half fall=1 from=1m to=2m
if t_r < 0 | t_f < 0
  echo "error: flag did not switch on the slow sweep"
  quit 1
end
meas tran v_rise find v(vg) at=t_r
meas tran v_fall find v(vg) at=t_f
let thr_low_mv = 1000*(v_rise - 2.5)
let thr_high_mv = 1000*(v_fall - 2.5)
let hyst_mv = thr_high_mv - thr_low_mv
echo "thr_low_mv = $&thr_low_mv"
echo "thr_high_mv = $&thr_high_mv"
echo "hyst_mv = $&hyst_mv"

* delay from vg passing each threshold to the flag edge
let tv1 = -1
let tf1 = -1
let tv2 = -1
let tf2 = -1
meas tran tv1 when v(vg)=v_rise fall=1 from=2.1m to=2.2m
meas tran tf1 when v(xflag)=half rise=1 from=2.1m to=2.2m
meas tran tv2 when v(vg)=v_fall rise=1 from=2.2m to=2.3m
meas tran tf2 when v(xflag)=half fall=1 from=2.2m to=2.3m
if tv1 < 0 | tf1 < 0 | tv2 < 0 | tf2 < 0
  echo "error: flag did not follow the fast edges"
  quit 1
end
let delay_rise_us = 1e6*(tf1 - tv1)
let delay_fall_us = 1e6*(tf2 - tv2)
let delay_us = delay_rise_us
if delay_fall_us > delay_rise_us
  let delay_us = delay_fall_us
end
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
echo "delay_us = $&delay_us"
.endc
.end
