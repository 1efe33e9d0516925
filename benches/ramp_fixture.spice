* Ramp blocks alone, as in the channel

* supplies, references and bias
vdd vdd 0 {vdd}
vlo_source vlo_source 0 1.6
rlo vlo_source vlo 1k
vhi_source vhi_source 0 3.4
rhi vhi_source vhi 1k
iibias 0 ibias 1u
ribias ibias 0 10g
vtest test 0 0

* ramp, window and buffer as in the channel
xbias vdd 0 ibias ib_ota ib_kick ib_xcmp ib_fltn ib_fltp ib_wlo ib_whi ib_ramp ib_buf bias
xramp vdd 0 ib_ramp ch ch_b test_h test_hb vcap ramp_source
xwlo vdd 0 vlo vcap ib_wlo set window_comp
xwhi vdd 0 vcap vhi ib_whi reset window_comp
xlatch vdd 0 set reset ch ch_b ramp_latch
xbuf vdd 0 ib_buf vcap buf_out buf_fb ramp_buffer
xswitch vdd 0 test test_h test_hb buf_out buf_fb sens_p sens_n test_switch

* loads of the unused bias outputs and the sensor node
rload_ota ib_ota 0 1meg
rload_kick ib_kick 0 1meg
rload_xcmp ib_xcmp 0 1meg
rload_fltn ib_fltn 0 1meg
rload_fltp ib_fltp 0 1meg
vsens_p sens_p 0 2.5
cpad_n sens_n 0 0.5p
cload_ch ch 0 50f

* capacitor 20 mV above VLO, CH low
.ic v(vcap)=1.62 v(xlatch.q)=0
