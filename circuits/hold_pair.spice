* Hold follower pair

.subckt hold_pair vdd vss vg sens_p

* followers, bodies on sens_p
xmn vdd vg sens_p sens_p sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ sources the wire, isolated p-well
xmp vss vg sens_p sens_p sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ sinks the wire, own n-well

* well junctions on sens_p
* The kit's well diodes do not conserve current in this simulator, so each junction is a
* gate-shorted device whose drain and source junctions stand for the well (about 0.1 pF each).
xjpw vdd vdd vdd sens_p sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=60 as=60 pd=46 ps=46 $ p-well to deep n-well at vdd
xjnw vss vss vss sens_p sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=60 as=60 pd=46 ps=46 $ n-well to substrate

cw_vg vg vss 10f
cw_sens_p sens_p vss 10f
.ends
