* Test resistor and force and sense switches

.subckt test_switch vdd vss test test_h test_hb buf_out buf_fb sens_p sens_n

* Buffer the test pin
xmi1n testn test vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmi1p testn test vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmi2n test_h testn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ drives the switch gates and other blocks
xmi2p test_h testn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmi3n test_hb test_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmi3p test_hb test_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Test resistor, 1 MOhm
* A width of 0.69 um gives 0.634 um effective, so 317 um of length is 500 squares.
xrt sens_p rt vss sky130_fd_pr__res_xhigh_po_0p69 l=317

* Force switch to sens_n, on in normal mode
xmfnn buf_out test_hb sens_n vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2 $ carries up to 12 uA
xmfnp buf_out test_h sens_n vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ conducts alone near 3.4 V

* Force switch to the resistor, on in test mode
xmftn buf_out test_h rt vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmftp buf_out test_hb rt vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* Sense switches, no current, small for low leakage
xmsnn sens_n test_hb buf_fb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsnp sens_n test_h buf_fb vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmstn rt test_h buf_fb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmstp rt test_hb buf_fb vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Wire loads
cw_testn testn vss 5f
cw_rt rt vss 10f
.ends test_switch
