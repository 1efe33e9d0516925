Ramp buffer loop gain
.include ../circuits/ramp_buffer.spice
.include ../circuits/test_switch.spice

.param vdd=5 vddl=1.8
.param isens=1u
.param cextra=0
.param vmid=2.5

* Supplies, bias and input
vdd vdd 0 {vdd}
vgnd acgnd 0 {vmid}
vin in 0 {vmid}
vtest test_source 0 0
rtest test_source test 1k
iib_src 0 ib_src 1u
iib_snk 0 ib_snk 1u
iib_cl 0 ib_cl 1u

* Sourcing copy, loop broken at the fb gate
xsrc vdd 0 ib_src in out_src fb_src ramp_buffer
xsw_src vdd 0 test th_src thb_src out_src swfb_src acgnd sen_src test_switch
lbrk_src swfb_src fb_src 1e9
cinj_src fb_src inj_src 1
vinj_src inj_src 0 dc 0 ac 1
cwire_src sen_src acgnd 5p
cpad_src sen_src 0 0.5p
cext_src sen_src 0 {cextra}
rslope_src sen_src acgnd {0.5/isens}
iload_src sen_src 0 {isens}

* Sinking copy
xsnk vdd 0 ib_snk in out_snk fb_snk ramp_buffer
xsw_snk vdd 0 test th_snk thb_snk out_snk swfb_snk acgnd sen_snk test_switch
lbrk_snk swfb_snk fb_snk 1e9
cinj_snk fb_snk inj_snk 1
vinj_snk inj_snk 0 dc 0 ac 1
cwire_snk sen_snk acgnd 5p
cpad_snk sen_snk 0 0.5p
cext_snk sen_snk 0 {cextra}
rslope_snk sen_snk acgnd {0.5/isens}
iload_snk vdd sen_snk {isens}

* Closed-loop copy for the output resistance at the sensed node
xcl vdd 0 ib_cl in out_cl sen_cl ramp_buffer
xsw_cl vdd 0 test th_cl thb_cl out_cl fb_cl acgnd sen_cl test_switch
cwire_cl sen_cl acgnd 5p
cpad_cl sen_cl 0 0.5p
iload_cl sen_cl 0 dc {isens} ac 1

.save v(sen_src) v(fb_src) v(sen_snk) v(fb_snk) v(sen_cl) v(out_src) v(out_snk)

.control
op
let vsen_src = v(sen_src)
let vsen_snk = v(sen_snk)
echo "operating point: sen_src = $&vsen_src V, sen_snk = $&vsen_snk V"
ac dec 40 1 1g
let t_src = -v(sen_src) / v(fb_src)
let t_snk = -v(sen_snk) / v(fb_snk)
let db_src = db(t_src)
let db_snk = db(t_snk)
let ph_src = 180 / pi * cph(t_src)
let ph_snk = 180 / pi * cph(t_snk)
let rout_v = mag(v(sen_cl))
let failed = 0

* Find the unity-gain frequencies, guarding every measure
let ugf_src = -1
let ugf_snk = -1
meas ac ugf_src when db_src=0 fall=1
meas ac ugf_snk when db_snk=0 fall=1
if ugf_src <= 0
  echo "error: sourcing loop gain never falls through 0 dB"
  let failed = 1
end
if ugf_snk <= 0
  echo "error: sinking loop gain never falls through 0 dB"
  let failed = 1
end

* Read the phase at each crossing
if failed = 0
  let phu_src = -999
  let phu_snk = -999
  meas ac phu_src find ph_src at=ugf_src
  meas ac phu_snk find ph_snk at=ugf_snk
  if phu_src = -999
    let failed = 1
  end
  if phu_snk = -999
    let failed = 1
  end
end

if failed = 0
  let pm_src = 180 + phu_src
  let pm_snk = 180 + phu_snk
  let pm_deg = pm_src
  let ugf = ugf_src
  if pm_snk < pm_src
    let pm_deg = pm_snk
    let ugf = ugf_snk
  end
  let a0_src = db_src[0]
  let a0_snk = db_snk[0]
  let a0_db = a0_src
  if a0_snk < a0_src
    let a0_db = a0_snk
  end
  let rout_ohm = rout_v[0]
  echo "pm_src = $&pm_src"
  echo "pm_snk = $&pm_snk"
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf"
  echo "gain_db = $&a0_db"
  echo "rout_ohm = $&rout_ohm"
else
  echo "error: buffer loop gain could not be measured"
end
.endc
.end
