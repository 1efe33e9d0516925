Ramp oscillator with the buffer driving the 10 uA wire
.include ../circuits/ramp_source.spice
.include ../circuits/window_comp.spice
.include ../circuits/ramp_latch.spice
.include ../circuits/ramp_buffer.spice

.param vdd=5 vddl=1.8
.param tmode=0

* Supplies, one per block for the current figures
vdd_src vdd_src 0 {vdd}
vdd_wlo vdd_wlo 0 {vdd}
vdd_whi vdd_whi 0 {vdd}
vdd_lat vdd_lat 0 {vdd}
vdd_buf vdd_buf 0 {vdd}

* Bias currents and window thresholds
iib_ramp 0 ib_ramp 1u
iib_wlo 0 ib_wlo 1u
iib_whi 0 ib_whi 1u
iib_buf 0 ib_buf 1u
vvlo vlo_src 0 1.6
rvlo vlo_src vlo 1k
vvhi vhi_src 0 3.4
rvhi vhi_src vhi 1k

* Test mode select
vtest test_src 0 {vdd*tmode}
vtestb testb_src 0 {vdd*(1-tmode)}
rtest test_src test_h 1k
rtestb testb_src test_hb 1k

* Ramp oscillator
xsource vdd_src 0 ib_ramp ch ch_b test_h test_hb vcap ramp_source
xwlo vdd_wlo 0 vlo vcap ib_wlo set window_comp
xwhi vdd_whi 0 vcap vhi ib_whi reset window_comp
xlatch vdd_lat 0 set reset ch ch_b ramp_latch
cch ch 0 20f
cchb ch_b 0 20f

* Buffer, force switch stand-in and sense from its far side
xbuf vdd_buf 0 ib_buf vcap buf_out sens_n ramp_buffer
rsw_stand_in buf_out sens_n 3k
cpad sens_n 0 0.5p

* Wire with its held terminal
.model wire10u nanowire ipk=10u
nsens sens_n sens_p wire10u
vref vref 0 2.5
rref vref sens_p 10

* Start 20 mV above VLO on a falling half
.ic v(vcap)=1.62 v(xlatch.q)=0

.option method=gear
.save v(ch) v(sens_n) v(vcap) i(vdd_src) i(vdd_wlo) i(vdd_whi) i(vdd_lat) i(vdd_buf)

.control
set failed = 0
echo "running the normal-mode period"
tran 10u 64m 0 1u

* Find the CH edges of one period
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(ch)=2.5 rise=1
meas tran t2 when v(ch)=2.5 fall=1
meas tran t3 when v(ch)=2.5 rise=2
if t1 < 0
  echo "error: no first CH rise"
  quit 1
end
if t2 < t1
  echo "error: no CH fall"
  quit 1
end
if t3 < t2
  echo "error: no second CH rise"
  quit 1
end

* Half lengths and CH edges
let up_ms = (t2 - t1) * 1e3
let down_ms = (t3 - t2) * 1e3
let ch_rise1_ms = t1 * 1e3
let ch_fall_ms = t2 * 1e3
let ch_rise2_ms = t3 * 1e3
echo "ch_rise1_ms = $&ch_rise1_ms"
echo "ch_fall_ms = $&ch_fall_ms"
echo "ch_rise2_ms = $&ch_rise2_ms"
echo "up_ms = $&up_ms"
echo "down_ms = $&down_ms"

* Span at SENS_N over the period
let tt = time
let vs = v(sens_n)
let inside = (tt ge t1) * (tt le t3)
let vmax = vecmax(vs * inside + 2.5 * (1 - inside))
let vmin = vecmin(vs * inside + 2.5 * (1 - inside))
let span_mv = (vmax - vmin) * 1e3
echo "span_mv = $&span_mv"
let vmax_mv = vmax * 1e3
let vmin_mv = vmin * 1e3
echo "sens_n_max_mv = $&vmax_mv"
echo "sens_n_min_mv = $&vmin_mv"

* Deviation of each half from the line through its ends
let v1 = -1
let v2 = -1
let v3 = -1
meas tran v1 find v(sens_n) at=t1
meas tran v2 find v(sens_n) at=t2
meas tran v3 find v(sens_n) at=t3
let inup = (tt ge t1) * (tt le t2)
let indown = (tt ge t2) * (tt le t3)
let lineup = v1 + (v2 - v1) * (tt - t1) / (t2 - t1)
let linedown = v2 + (v3 - v2) * (tt - t2) / (t3 - t2)
let devup = abs((vs - lineup) * inup)
let devdown = abs((vs - linedown) * indown)
let lin_up_pct = vecmax(devup) / (vmax - vmin) * 100
let lin_down_pct = vecmax(devdown) / (vmax - vmin) * 100
echo "lin_up_pct = $&lin_up_pct"
echo "lin_down_pct = $&lin_down_pct"

* Average supply current of each block over the period
meas tran isrc avg i(vdd_src) from=t1 to=t3
meas tran iwlo avg i(vdd_wlo) from=t1 to=t3
meas tran iwhi avg i(vdd_whi) from=t1 to=t3
meas tran ilat avg i(vdd_lat) from=t1 to=t3
meas tran ibuf avg i(vdd_buf) from=t1 to=t3
let i_source_ua = -isrc * 1e6
let i_window_lo_ua = -iwlo * 1e6
let i_window_hi_ua = -iwhi * 1e6
let i_latch_ua = -ilat * 1e6
let i_buffer_ua = -ibuf * 1e6
echo "i_source_ua = $&i_source_ua"
echo "i_window_lo_ua = $&i_window_lo_ua"
echo "i_window_hi_ua = $&i_window_hi_ua"
echo "i_latch_ua = $&i_latch_ua"
echo "i_buffer_ua = $&i_buffer_ua"

* Test mode, one period
echo "running the test-mode period"
alterparam tmode=1
reset
tran 5u 16m 0 1u
let s1 = -1
let s2 = -1
let s3 = -1
meas tran s1 when v(ch)=2.5 rise=1
meas tran s2 when v(ch)=2.5 fall=1
meas tran s3 when v(ch)=2.5 rise=2
if s1 < 0
  echo "error: no first CH rise in test mode"
  quit 1
end
if s2 < s1
  echo "error: no CH fall in test mode"
  quit 1
end
if s3 < s2
  echo "error: no second CH rise in test mode"
  quit 1
end
let test_up_ms = (s2 - s1) * 1e3
let test_down_ms = (s3 - s2) * 1e3
echo "test_up_ms = $&test_up_ms"
echo "test_down_ms = $&test_down_ms"
.endc
.end
