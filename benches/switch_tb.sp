Test switch resistances, resistor and off leakage
.include ../circuits/test_switch.spice
.param vdd=5 vddl=1.8

* Switch block with its test pin driven through 1 kOhm and 20 fF on each logic output
.subckt cell vdd test buf_out buf_fb sens_p sens_n
vsup vdd vdd_sw 0
rtest test test_in 1k
xsw vdd_sw 0 test_in test_h test_hb buf_out buf_fb sens_p sens_n test_switch
clh test_h 0 20f
clhb test_hb 0 20f
.ends cell

vvdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* On resistance, normal mode: buf_out at the level, 10 uA out of buf_fb
xn16 vdd low bo_n16 fb_n16 sp_n16 sn_n16 cell
vbo_n16 bo_n16 0 1.6
ifb_n16 fb_n16 0 10u
vsp_n16 sp_n16 0 2.5
xn25 vdd low bo_n25 fb_n25 sp_n25 sn_n25 cell
vbo_n25 bo_n25 0 2.5
ifb_n25 fb_n25 0 10u
vsp_n25 sp_n25 0 2.5
xn34 vdd low bo_n34 fb_n34 sp_n34 sn_n34 cell
vbo_n34 bo_n34 0 3.4
ifb_n34 fb_n34 0 10u
vsp_n34 sp_n34 0 2.5

* On resistance, test mode: sens_p at the level so that the resistor carries nothing
xt16 vdd high bo_t16 fb_t16 sp_t16 sn_t16 cell
vbo_t16 bo_t16 0 1.6
ifb_t16 fb_t16 0 10u
vsp_t16 sp_t16 0 1.6
xt25 vdd high bo_t25 fb_t25 sp_t25 sn_t25 cell
vbo_t25 bo_t25 0 2.5
ifb_t25 fb_t25 0 10u
vsp_t25 sp_t25 0 2.5
xt34 vdd high bo_t34 fb_t34 sp_t34 sn_t34 cell
vbo_t34 bo_t34 0 3.4
ifb_t34 fb_t34 0 10u
vsp_t34 sp_t34 0 3.4

* Resistor, test mode, 0.9 V across it
xr vdd high bo_r fb_r sp_r sn_r cell
vbo_r bo_r 0 3.4
vsp_r sp_r 0 2.5
cfb_r fb_r 0 20f

* Leakage of the off normal switches into sens_n, test mode
xla vdd high bo_la fb_la sp_la sn_la cell
vbo_la bo_la 0 3.4
vsp_la sp_la 0 2.5
vsn_la sn_la 0 1.6
xlb vdd high bo_lb fb_lb sp_lb sn_lb cell
vbo_lb bo_lb 0 1.6
vsp_lb sp_lb 0 2.5
vsn_lb sn_lb 0 3.4

* Leakage of the off test switches through the resistor into sens_p, normal mode
xlc vdd low bo_lc fb_lc sp_lc sn_lc cell
vbo_lc bo_lc 0 1.6
vsp_lc sp_lc 0 2.5
cfb_lc fb_lc 0 20f
xld vdd low bo_ld fb_ld sp_ld sn_ld cell
vbo_ld bo_ld 0 3.4
vsp_ld sp_ld 0 2.5
cfb_ld fb_ld 0 20f

.save v(bo_n16) v(sn_n16) v(fb_n16) v(bo_n25) v(sn_n25) v(fb_n25) v(bo_n34) v(sn_n34) v(fb_n34)
.save v(bo_t16) v(bo_t25) v(bo_t34) v(xt16.xsw.rt) v(fb_t16) v(xt25.xsw.rt) v(fb_t25) v(xt34.xsw.rt) v(fb_t34)
.save v(xr.xsw.rt) i(vsp_r) i(vsn_la) i(vsn_lb) i(vsp_lc) i(vsp_ld) v(xlc.xsw.rt) v(xld.xsw.rt)
.save i(v.xr.vsup) i(v.xn25.vsup)
* Lower gmin: the default 1 pS across every junction reads as pA of false leakage
.option gmin=1e-16
.tran 1u 100u

.control
  run

  * Check the nodes around the resistor
  meas tran vrt_r FIND v(xr.xsw.rt) AT=100u
  meas tran vrt_lc FIND v(xlc.xsw.rt) AT=100u
  echo "v_rt_test_v = $&vrt_r"
  echo "v_rt_normal_v = $&vrt_lc"

  * Resistor
  meas tran ir AVG i(vsp_r) FROM=50u TO=100u
  let r_test_kohm = (vrt_r - 2.5)/ir/1000
  echo "r_test_kohm = $&r_test_kohm"

  * Force and sense resistance in each mode, at 1.6, 2.5 and 3.4 V
  meas tran vb AVG v(bo_n16) FROM=50u TO=100u
  meas tran vs AVG v(sn_n16) FROM=50u TO=100u
  meas tran vf AVG v(fb_n16) FROM=50u TO=100u
  let r_force_normal_16 = (vb - vs)/10u
  let r_sense_normal_16 = (vs - vf)/10u
  echo "r_force_normal_16 = $&r_force_normal_16"
  echo "r_sense_normal_16 = $&r_sense_normal_16"
  unlet vb vs vf
  meas tran vb AVG v(bo_t16) FROM=50u TO=100u
  meas tran vs AVG v(xt16.xsw.rt) FROM=50u TO=100u
  meas tran vf AVG v(fb_t16) FROM=50u TO=100u
  let r_force_test_16 = (vb - vs)/10u
  let r_sense_test_16 = (vs - vf)/10u
  echo "r_force_test_16 = $&r_force_test_16"
  echo "r_sense_test_16 = $&r_sense_test_16"
  unlet vb vs vf
  meas tran vb AVG v(bo_n25) FROM=50u TO=100u
  meas tran vs AVG v(sn_n25) FROM=50u TO=100u
  meas tran vf AVG v(fb_n25) FROM=50u TO=100u
  let r_force_normal_25 = (vb - vs)/10u
  let r_sense_normal_25 = (vs - vf)/10u
  echo "r_force_normal_25 = $&r_force_normal_25"
  echo "r_sense_normal_25 = $&r_sense_normal_25"
  unlet vb vs vf
  meas tran vb AVG v(bo_t25) FROM=50u TO=100u
  meas tran vs AVG v(xt25.xsw.rt) FROM=50u TO=100u
  meas tran vf AVG v(fb_t25) FROM=50u TO=100u
  let r_force_test_25 = (vb - vs)/10u
  let r_sense_test_25 = (vs - vf)/10u
  echo "r_force_test_25 = $&r_force_test_25"
  echo "r_sense_test_25 = $&r_sense_test_25"
  unlet vb vs vf
  meas tran vb AVG v(bo_n34) FROM=50u TO=100u
  meas tran vs AVG v(sn_n34) FROM=50u TO=100u
  meas tran vf AVG v(fb_n34) FROM=50u TO=100u
  let r_force_normal_34 = (vb - vs)/10u
  let r_sense_normal_34 = (vs - vf)/10u
  echo "r_force_normal_34 = $&r_force_normal_34"
  echo "r_sense_normal_34 = $&r_sense_normal_34"
  unlet vb vs vf
  meas tran vb AVG v(bo_t34) FROM=50u TO=100u
  meas tran vs AVG v(xt34.xsw.rt) FROM=50u TO=100u
  meas tran vf AVG v(fb_t34) FROM=50u TO=100u
  let r_force_test_34 = (vb - vs)/10u
  let r_sense_test_34 = (vs - vf)/10u
  echo "r_force_test_34 = $&r_force_test_34"
  echo "r_sense_test_34 = $&r_sense_test_34"
  unlet vb vs vf

  * Off leakage, positive into the block
  meas tran ila AVG i(vsn_la) FROM=50u TO=100u
  meas tran ilb AVG i(vsn_lb) FROM=50u TO=100u
  meas tran ilc AVG i(vsp_lc) FROM=50u TO=100u
  meas tran ild AVG i(vsp_ld) FROM=50u TO=100u
  let leak_normal_sw_lo_pa = -ila*1e12
  let leak_normal_sw_hi_pa = -ilb*1e12
  let leak_test_sw_lo_pa = -ilc*1e12
  let leak_test_sw_hi_pa = -ild*1e12
  echo "leak_normal_sw_lo_pa = $&leak_normal_sw_lo_pa"
  echo "leak_normal_sw_hi_pa = $&leak_normal_sw_hi_pa"
  echo "leak_test_sw_lo_pa = $&leak_test_sw_lo_pa"
  echo "leak_test_sw_hi_pa = $&leak_test_sw_hi_pa"

  * Supply current
  meas tran isup_t AVG i(v.xr.vsup) FROM=50u TO=100u
  meas tran isup_n AVG i(v.xn25.vsup) FROM=50u TO=100u
  let i_supply_test_pa = isup_t*1e12
  let i_supply_normal_pa = isup_n*1e12
  echo "i_supply_test_pa = $&i_supply_test_pa"
  echo "i_supply_normal_pa = $&i_supply_normal_pa"
.endc
.end
