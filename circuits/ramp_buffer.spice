* Ramp buffer

.subckt ramp_buffer vdd vss ib in out fb

* Mirror the bias into the tail and the bias branches
xmnb ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; 1 uA unit
xmntail1 tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; 2 uA tail
xmntail2 tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnfp1 vbp1 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnfp2 vbp2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnfab vpab ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Mirror again from the pmos side
xmpb1 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2  ; 1 uA unit
xmpfn2 vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmpfab vnab vbp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2

* Bias the cascode gates
xmpb2 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2  ; leaves about 0.4 V on the top sources
xmnb2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; leaves about 0.4 V on the bottom mirror

* Set the class-AB loops with stacked diodes
xmpr1 pr pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2  ; output pmos / 4
xmpr2 vpab vpab pr vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2  ; ab pmos x 2
xmnr1 nr nr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2  ; output nmos / 4
xmnr2 vnab vnab nr vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; ab nmos x 2

* Compare in with fb
xm1 f1 fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; moderate gm sets the unity-gain frequency
xm2 f2 in tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Source 2 uA into each folding node
xmp3a f1 vbp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmp3b f1 vbp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmp4a f2 vbp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmp4b f2 vbp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2

* Fold through the cascodes
xmp5 d5 vbp2 f1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmp6 gp vbp2 f2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* Hold the output gates apart
xmpab gn vpab gp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; half the replica
xmnab gp vnab gn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2  ; half the replica

* Mirror the left branch into the output branch
xmn7 d5 vbn2 s7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmn8 gn vbn2 s8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmn9 s7 d5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmn10 s8 d5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Drive the output, about 5 uA quiescent
xmpo out gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2  ; 12 uA within 1 V of gate drive
xmno out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* Compensate across the output devices
xccp gp out sky130_fd_pr__cap_mim_m3_1 w=36 l=36  ; about 2.6 pF, 400 kHz unity gain
xccn gn out sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* Wire loads
cw_ib ib vss 10f
cw_tail tail vss 10f
cw_vbp1 vbp1 vss 10f
cw_vbp2 vbp2 vss 10f
cw_vbn2 vbn2 vss 10f
cw_vpab vpab vss 10f
cw_vnab vnab vss 10f
cw_pr pr vss 5f
cw_nr nr vss 5f
cw_f1 f1 vss 10f
cw_f2 f2 vss 10f
cw_d5 d5 vss 10f
cw_gp gp vss 10f
cw_gn gn vss 10f
cw_s7 s7 vss 5f
cw_s8 s8 vss 5f
cw_out out vss 20f

.ends ramp_buffer
