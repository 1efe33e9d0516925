* Bias distribution

.subckt bias vdd vss ibias ib_ota ib_kick ib_xcmp ib_fltn ib_fltp ib_wlo ib_whi ib_ramp ib_buf

* Take IBIAS in a stacked diode pair
* Every mirror device is four units of four times the first cut's area, because one small unit
* alone spread the ramp halves by 6 % over mismatch.
xmnd_1 ndiode ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ mirror unit, weak inversion at 250 nA
xmnd_2 ndiode ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmnd_3 ndiode ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmnd_4 ndiode ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmndc ibias ibias ndiode vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ cascode gate, sets the unit's Vds

* Sink 1 uA from the PMOS reference and from the cascode bias diode
xmnr_1 nref ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ matches xmnd
xmnr_2 nref ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmnr_3 nref ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmnr_4 nref ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmnrc pbias ibias nref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ matches xmndc
xmnc_1 ncas ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ matches xmnd
xmnc_2 ncas ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmnc_3 ncas ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmnc_4 ncas ndiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmncc pcas ibias ncas vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ matches xmndc

* Bias the PMOS cascode gates
xmpb pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ W/L 1/8 leaves about 0.4 V across each mirror unit

* PMOS reference, diode through its cascode
xmp0_1 pref pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ output unit, area for matching
xmp0_2 pref pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp0_3 pref pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp0_4 pref pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp0c pbias pcas pref vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ matches the output cascodes

* Cascoded 1 uA outputs
xmp1_1 s1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ ota
xmp1_2 s1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp1_3 s1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp1_4 s1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp1c ib_ota pcas s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp2_1 s2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ kick
xmp2_2 s2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp2_3 s2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp2_4 s2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp2c ib_kick pcas s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp3_1 s3 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ crossing comparator
xmp3_2 s3 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp3_3 s3 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp3_4 s3 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp3c ib_xcmp pcas s3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp4_1 s4 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ fault, NMOS side
xmp4_2 s4 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp4_3 s4 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp4_4 s4 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp4c ib_fltn pcas s4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp5_1 s5 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ fault, PMOS side
xmp5_2 s5 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp5_3 s5 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp5_4 s5 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp5c ib_fltp pcas s5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp6_1 s6 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ window lo
xmp6_2 s6 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp6_3 s6 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp6_4 s6 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp6c ib_wlo pcas s6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp7_1 s7 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ window hi
xmp7_2 s7 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp7_3 s7 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp7_4 s7 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp7c ib_whi pcas s7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp8_1 s8 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ ramp source
xmp8_2 s8 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp8_3 s8 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp8_4 s8 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp8c ib_ramp pcas s8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmp9_1 s9 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ ramp buffer
xmp9_2 s9 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp9_3 s9 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmp9_4 s9 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=7.2 as=7.2 pd=25.2 ps=25.2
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
