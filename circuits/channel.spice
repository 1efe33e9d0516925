* Voltage-gap readout channel

.subckt channel vdd vss vddl vref vlo vhi ibias test sens_p sens_n ch xflag fault_n fault_p test_l

* bias
xbias vdd vss ibias ib_ota ib_kick ib_xcmp ib_fltn ib_fltp ib_wlo ib_whi ib_ramp ib_buf bias

* hold core
xota vdd vss vref sens_p vg ib_ota isns hold_ota
xkick vdd vss vref vg ch5 ch5_b test_h test_hb ib_kick isns crossing_kick
xpair vdd vss vg sens_p hold_pair
xcross vdd vss vg vref ib_xcmp xflag5 xflag5_b cross_comp

* fault verdicts as levels, which the logic samples at its own CH edge as each half ends
xfault vdd vss sens_p vg ib_fltn ib_fltp fault_n5 fault_p5 fault_comp

* ramp
xramp vdd vss ib_ramp ch5 ch5_b test_h test_hb vcap ramp_source
xwlo vdd vss vlo vcap ib_wlo set window_comp
xwhi vdd vss vcap vhi ib_whi reset window_comp
xlatch vdd vss set reset ch5 ch5_b ramp_latch
xbuf vdd vss ib_buf vcap buf_out buf_fb ramp_buffer
xswitch vdd vss test test_h test_hb buf_out buf_fb sens_p sens_n test_switch

* outputs to the logic supply
xls_ch vdd vss vddl ch5 ch level_shift
xls_xflag vdd vss vddl xflag5 xflag level_shift
xls_fault_n vdd vss vddl fault_n5 fault_n level_shift
xls_fault_p vdd vss vddl fault_p5 fault_p level_shift
xls_test vdd vss vddl test_h test_l level_shift

* decouple the hold reference
* Each CH edge couples into vref inside the drawn kick, and behind the reference's 1 kOhm that
* put 27 mV on vref for 3 ns. 10 pF holds it to a few mV.
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire loads between blocks
cw_vg vg vss 15f
cw_sens_p sens_p vss 20f
cw_isns isns vss 5f
cw_vcap vcap vss 15f
cw_set set vss 10f
cw_reset reset vss 10f
cw_ch5 ch5 vss 30f
cw_ch5_b ch5_b vss 25f
cw_xflag5 xflag5 vss 20f
cw_xflag5_b xflag5_b vss 15f
cw_test_h test_h vss 25f
cw_test_hb test_hb vss 20f
cw_buf_out buf_out vss 20f
cw_buf_fb buf_fb vss 10f
cw_fault_n5 fault_n5 vss 10f
cw_fault_p5 fault_p5 vss 10f
cw_ib_ota ib_ota vss 10f
cw_ib_kick ib_kick vss 10f
cw_ib_xcmp ib_xcmp vss 10f
cw_ib_fltn ib_fltn vss 10f
cw_ib_fltp ib_fltp vss 10f
cw_ib_wlo ib_wlo vss 10f
cw_ib_whi ib_whi vss 10f
cw_ib_ramp ib_ramp vss 10f
cw_ib_buf ib_buf vss 10f

.ends channel
