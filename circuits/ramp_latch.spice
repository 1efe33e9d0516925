* Ramp direction latch

.subckt ramp_latch vdd vss set reset ch ch_b

* Cross-couple the nor pair
xmpq1 q1 reset vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpq2 q qn q1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmnq1 q reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmnq2 q qn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpn1 n1 set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpn2 qn q n1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmnn1 qn set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmnn2 qn q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Hold the state on 1 pF per side
* The solver can land the pair in its other state in one short step after a long one, with
* set and reset both idle, wherever the pair's own current can swing its load in that step.
* On 0.2 pF that took about 100 uA for 4 V in 7 ns, which the pair gives, and the ramp turned
* at 2.81 V (gap_1u at ss_cold with KLU). On 1 pF the other state would need over 500 uA, which
* the pair cannot carry, while set and reset, held until CH turns, still flip it in tens of ns.
xcq q vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcqn qn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Delay the turn by about 1 us
* The ramp reverses only after the latch has flipped, because a set or reset pulse cut short
* by the ramp's own reversal can leave the pair part-way and make CH chatter at the turn.
xmps1 qs q ps1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ weak pull-up
xmps2 ps1 q ps2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmps3 ps2 q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmns1 qs q ns1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ weak pull-down
xmns2 ns1 q ns2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xmns3 ns2 q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xcs qs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* Sharpen the slow edge in a current-limited inverter
* The always-on long devices hold the current through the inverter to a few uA while qs is
* mid-rail. A Schmitt trigger here flipped back at a turn in 1 us solver steps.
xmsl1 sy vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ limit, about 6 to 9 uA
xmsp sq qs sy vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsn sq qs sx vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsl2 sx vdd sz vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ limit, two in series
xmsl3 sz vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Drive the outputs
xmpchb ch_b sq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmnchb ch_b sq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpch ch ch_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ drives the ramp switches and the kick
xmnch ch ch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Wire loads
cw_q q vss 5f
cw_qn qn vss 5f
cw_q1 q1 vss 5f
cw_n1 n1 vss 5f
cw_qs qs vss 5f
cw_ps1 ps1 vss 2f
cw_ps2 ps2 vss 2f
cw_ns1 ns1 vss 2f
cw_ns2 ns2 vss 2f
cw_sy sy vss 2f
cw_sx sx vss 2f
cw_sz sz vss 2f
cw_sq sq vss 5f
cw_ch ch vss 10f
cw_chb ch_b vss 10f

.ends ramp_latch
