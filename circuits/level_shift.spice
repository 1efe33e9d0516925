* 5 V to VDDL level shifter

.subckt level_shift vdd vss vddl in out

* Invert on VDDL, thick-oxide gates take the 5 V input
xmn1 mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ weak pull-down, input swings to 5 V
xmp1 mid in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ wide, only 1.6 V of drive at vddl min

* Restore polarity and drive the load
xmn2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ drives 20 fF load
xmp2 out mid vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ balances the nfet at 1.6 V

cw_mid mid vss 5f
.ends level_shift
