Bias output currents and supply current
.include ../circuits/bias.spice
.param vdd=5 vddl=1.8 vout=1

* Supply, IBIAS ramped in from zero to show start-up
vvdd vdd 0 {vdd}
vsrc src 0 {vdd}
iibias src ibias pwl(0 0 10u 1u)

* Outputs held at the compliance voltage
xbias vdd 0 ibias o1 o2 o3 o4 o5 o6 o7 o8 o9 bias
vo1 o1 0 {vout}
vo2 o2 0 {vout}
vo3 o3 0 {vout}
vo4 o4 0 {vout}
vo5 o5 0 {vout}
vo6 o6 0 {vout}
vo7 o7 0 {vout}
vo8 o8 0 {vout}
vo9 o9 0 {vout}

.save i(vvdd) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) i(vo6) i(vo7) i(vo8) i(vo9)
.tran 100n 60u

.control
  * Outputs at 1 V, the deck's vdd
  alterparam vout = 1
  reset
  run
  let outsum = 0
  foreach k 1 2 3 4 5 6 7 8 9
    meas tran iout AVG i(vo$k) FROM=50u TO=60u
    let iout_na = iout*1e9
    echo "i_1v0_na_out$k = $&iout_na"
    let outsum = outsum + iout
  end
  meas tran isup AVG i(vvdd) FROM=50u TO=60u
  let i_own_ua = (-isup - outsum)*1e6
  echo "i_supply_1v0_ua = $&i_own_ua"

  * Outputs at 2.5 V, the deck's vdd
  alterparam vout = 2.5
  reset
  run
  let outsum = 0
  foreach k 1 2 3 4 5 6 7 8 9
    meas tran iout AVG i(vo$k) FROM=50u TO=60u
    let iout_na = iout*1e9
    echo "i_2v5_na_out$k = $&iout_na"
    let outsum = outsum + iout
  end
  meas tran isup AVG i(vvdd) FROM=50u TO=60u
  let i_own_ua = (-isup - outsum)*1e6
  echo "i_supply_2v5_ua = $&i_own_ua"

  * Outputs at 0.6 V, vdd 4.5 V
  alterparam vdd = 4.5
  alterparam vout = 0.6
  reset
  run
  let outsum = 0
  foreach k 1 2 3 4 5 6 7 8 9
    meas tran iout AVG i(vo$k) FROM=50u TO=60u
    let iout_na = iout*1e9
    echo "i_0v6_4v5_na_out$k = $&iout_na"
    let outsum = outsum + iout
  end
  meas tran isup AVG i(vvdd) FROM=50u TO=60u
  let i_own_ua = (-isup - outsum)*1e6
  echo "i_supply_0v6_4v5_ua = $&i_own_ua"

  * Outputs at 2.5 V, vdd 4.5 V
  alterparam vdd = 4.5
  alterparam vout = 2.5
  reset
  run
  let outsum = 0
  foreach k 1 2 3 4 5 6 7 8 9
    meas tran iout AVG i(vo$k) FROM=50u TO=60u
    let iout_na = iout*1e9
    echo "i_2v5_4v5_na_out$k = $&iout_na"
    let outsum = outsum + iout
  end
  meas tran isup AVG i(vvdd) FROM=50u TO=60u
  let i_own_ua = (-isup - outsum)*1e6
  echo "i_supply_2v5_4v5_ua = $&i_own_ua"

.endc
.end
