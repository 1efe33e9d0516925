* Hold follower pair

.subckt hold_pair vdd vss vg sens_p

* followers, bodies on sens_p
xmn vdd vg sens_p sens_p sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ sources the wire, isolated p-well
xmp vss vg sens_p sens_p sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ sinks the wire, own n-well

* Well junctions on sens_p come from the extracted n-well and isolated p-well, so no stand-in devices.
.ends
