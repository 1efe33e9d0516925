* Window comparator

.subckt window_comp vdd vss inp inn ib out

* Mirror the bias
xmnb ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; 1 uA unit
xmnt1 tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; 3 uA tail
xmnt2 tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnt3 tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmns1 o2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; 2 uA second stage
xmns2 o2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Compare on a large input pair
xm1a d1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2  ; 40 um2 per side for offset
xm1b d1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
xm2a o1 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2
xm2b o1 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2

* Load with a pmos mirror
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=3.6 as=3.6 pd=13.2 ps=13.2  ; 1.5 uA
xm4 o1 d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=3.6 as=3.6 pd=13.2 ps=13.2

* Gain up at the load's current density, which leaves no systematic offset
xm5 o2 o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2  ; 2 uA at the mirror's vsg

* Drive the logic output
xmpo out o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmno out o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Wire loads
cw_ib ib vss 10f
cw_tail tail vss 10f
cw_d1 d1 vss 10f
cw_o1 o1 vss 10f
cw_o2 o2 vss 10f
cw_out out vss 10f

.ends window_comp
