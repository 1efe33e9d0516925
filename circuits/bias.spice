* Bias distribution

.subckt bias vdd vss ibias ib_ota ib_kick ib_xcmp ib_fltn ib_fltp ib_wlo ib_whi ib_ramp ib_buf

* Take IBIAS in a stacked diode pair
xmnd ndiode ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ mirror unit, moderate inversion at 1 uA
xmndc ibias ibias ndiode vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ cascode gate, sets the unit's Vds

* Sink 1 uA from the PMOS reference and from the cascode bias diode
xmnr nref ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ matches xmnd
xmnrc pbias ibias nref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ matches xmndc
xmnc ncas ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ matches xmnd
xmncc pcas ibias ncas vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ matches xmndc

* Bias the PMOS cascode gates
xmpb pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ W/L 1/8 leaves about 0.4 V across each mirror unit

* PMOS reference, diode through its cascode
xmp0 pref pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ output unit, area for matching
xmp0c pbias pcas pref vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ matches the output cascodes

* Cascoded 1 uA outputs
xmp1 s1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ ota
xmp1c ib_ota pcas s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp2 s2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ kick
xmp2c ib_kick pcas s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp3 s3 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ crossing comparator
xmp3c ib_xcmp pcas s3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp4 s4 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ fault, NMOS side
xmp4c ib_fltn pcas s4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp5 s5 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ fault, PMOS side
xmp5c ib_fltp pcas s5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp6 s6 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ window lo
xmp6c ib_wlo pcas s6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp7 s7 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ window hi
xmp7c ib_whi pcas s7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp8 s8 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ ramp source
xmp8c ib_ramp pcas s8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp9 s9 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ ramp buffer
xmp9c ib_buf pcas s9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2

* Wire loads
cw_ndiode ndiode vss 10f
cw_ibias ibias vss 10f
cw_nref nref vss 5f
cw_ncas ncas vss 5f
cw_pcas pcas vss 20f
cw_pbias pbias vss 20f
cw_pref pref vss 5f
cw_s1 s1 vss 5f
cw_s2 s2 vss 5f
cw_s3 s3 vss 5f
cw_s4 s4 vss 5f
cw_s5 s5 vss 5f
cw_s6 s6 vss 5f
cw_s7 s7 vss 5f
cw_s8 s8 vss 5f
cw_s9 s9 vss 5f
.ends bias
