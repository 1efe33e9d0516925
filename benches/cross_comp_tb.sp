Crossing comparator thresholds and delay
.include ../circuits/cross_comp.spice

.param vdd=5 vddl=1.8

vdd vdd 0 {vdd}
vref vref_src 0 2.5
rref vref_src vref 1k
ibx vdd ib 1u

* slow sweep for the thresholds, then kick-speed edges (0.35 V in 4 us) for the delay
vvg vg_src 0 pwl(0 2.7 1m 2.3 2m 2.7 2.1m 2.7 2.104m 2.35 2.2m 2.35 2.204m 2.7)
rvg vg_src vg 1k
xcmp vdd 0 vg vref ib xflag xflag_b cross_comp

* kick gate and wire loads
cload1 xflag 0 30f
cload2 xflag_b 0 30f

.save v(vg) v(xflag) v(xflag_b) i(vdd)
* Time the edges on 20 ns steps: 1 us steps gave a negative fall delay
.tran 10n 2.3m 0 20n

.control
run
let fail = 0
let v_rise = -1
let v_fall = -1
meas tran t_r when v(xflag)=2.5 rise=1 from=0 to=1m
meas tran t_f when v(xflag)=2.5 fall=1 from=1m to=2m
meas tran v_rise find v(vg) at=t_r
meas tran v_fall find v(vg) at=t_f
if v_rise < 0
  let fail = 1
end
if v_fall < 0
  let fail = 1
end
if fail = 0
  let thr_low_mv = 1000*(v_rise - 2.5)
  let thr_high_mv = 1000*(v_fall - 2.5)
  let hyst_mv = thr_high_mv - thr_low_mv
  echo "thr_low_mv = $&thr_low_mv"
  echo "thr_high_mv = $&thr_high_mv"
  echo "hyst_mv = $&hyst_mv"

* delay from the threshold crossing of vg to the flag edge
  let tvd = -1
  let tfd = -1
  meas tran tvd when v(vg)=v_rise fall=1 from=2.1m to=2.2m
  meas tran tfd when v(xflag)=2.5 rise=1 from=2.1m to=2.2m
  if tvd > 0
    if tfd > 0
      let delay_rise_us = 1e6*(tfd - tvd)
      echo "delay_rise_us = $&delay_rise_us"
    end
  end
  let tvd = -1
  let tfd = -1
  meas tran tvd when v(vg)=v_fall rise=1 from=2.2m to=2.3m
  meas tran tfd when v(xflag)=2.5 fall=1 from=2.2m to=2.3m
  if tvd > 0
    if tfd > 0
      let delay_fall_us = 1e6*(tfd - tvd)
      echo "delay_fall_us = $&delay_fall_us"
    end
  end
  let idd = 0
  meas tran idd avg i(vdd) from=0 to=2m
  let idd_ua = -1e6*idd - 1
  echo "idd_cmp_ua = $&idd_ua"
else
  echo "error: flag did not switch"
  quit 1
end
.endc
.end
