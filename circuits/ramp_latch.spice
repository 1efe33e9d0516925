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

* Hold the state on 0.2 pF per side. The simulator with microsecond steps can
* otherwise jump the pair into its other state during a turn.
xcq q vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqn qn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Delay the turn by about 1 us. The set or reset pulse then saturates and the
* pair has flipped before the ramp reverses, so the loop of comparator, latch
* and ramp cannot settle at a mid-level CH.
xmps1 qs q ps1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; weak pull-up
xmps2 ps1 q ps2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmps3 ps2 q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmns1 qs q ns1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2  ; weak pull-down
xmns2 ns1 q ns2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xmns3 ns2 q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xcs qs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Restore the edges and drive the outputs
xmpch ch qs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2  ; small crowbar on the slow edge
xmnch ch qs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpchb ch_b ch vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnchb ch_b ch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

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
cw_ch ch vss 10f
cw_chb ch_b vss 10f

.ends ramp_latch
