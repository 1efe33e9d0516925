* Crossing comparator with hysteresis

.subckt cross_comp vdd vss vg vref ib xflag xflag_b

* bias and tail
xcb ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2 $ 1 uA reference diode
xct ctail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2 $ 1 uA tail

* input pair, vg inverting
xc1 a vg ctail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xc2 b vref ctail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2

* loads, diodes and cross-coupled pair
xc3 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ diode
xc4 b b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ diode
xc5 a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ cross-coupled, three times the diode for about 50 mV
xc6 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ cross-coupled

* second stage, high when vg is below vref
xc7 o1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xc9 o1 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ mirror diode
xc8 out b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xc10 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* output buffers
xc11p xflag_b out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xc11n xflag_b out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xc12p xflag xflag_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xc12n xflag xflag_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
.ends
