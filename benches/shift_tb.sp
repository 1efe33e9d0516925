Level shifter delay and static current
.include ../circuits/level_shift.spice
.param vdd=5 vddl=1.8

* Supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* Input through a source impedance, 50 ns edges
vin src 0 pulse(0 {vdd} 2u 50n 50n 4u 10u)
rin src in 1k

* Shifter under test, 20 fF standard-cell load
xls vdd 0 vddl in out level_shift
cload out 0 20f

.save v(in) v(out) i(vvddl)
.tran 1n 12u

.control
  * Run at the nominal and the lowest VDDL
  alterparam vddl = 1.8
  reset
  run
  meas tran t18r TRIG v(in) VAL=2.5 RISE=1 TARG v(out) VAL=0.9 RISE=1
  meas tran t18f TRIG v(in) VAL=2.5 FALL=1 TARG v(out) VAL=0.9 FALL=1
  meas tran i18h AVG i(vvddl) FROM=4.5u TO=5.5u
  meas tran i18l AVG i(vvddl) FROM=9.5u TO=10.5u
  let delay_rise_1v8_ns = t18r*1e9
  let delay_fall_1v8_ns = t18f*1e9
  let static_high_1v8_pa = -i18h*1e12
  let static_low_1v8_pa = -i18l*1e12
  echo "delay_rise_1v8_ns = $&delay_rise_1v8_ns"
  echo "delay_fall_1v8_ns = $&delay_fall_1v8_ns"
  echo "static_high_1v8_pa = $&static_high_1v8_pa"
  echo "static_low_1v8_pa = $&static_low_1v8_pa"

  alterparam vddl = 1.6
  reset
  run
  meas tran t16r TRIG v(in) VAL=2.5 RISE=1 TARG v(out) VAL=0.8 RISE=1
  meas tran t16f TRIG v(in) VAL=2.5 FALL=1 TARG v(out) VAL=0.8 FALL=1
  meas tran i16h AVG i(vvddl) FROM=4.5u TO=5.5u
  meas tran i16l AVG i(vvddl) FROM=9.5u TO=10.5u
  let delay_rise_1v6_ns = t16r*1e9
  let delay_fall_1v6_ns = t16f*1e9
  let static_high_1v6_pa = -i16h*1e12
  let static_low_1v6_pa = -i16l*1e12
  echo "delay_rise_1v6_ns = $&delay_rise_1v6_ns"
  echo "delay_fall_1v6_ns = $&delay_fall_1v6_ns"
  echo "static_high_1v6_pa = $&static_high_1v6_pa"
  echo "static_low_1v6_pa = $&static_low_1v6_pa"
.endc
.end
