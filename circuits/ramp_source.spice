* Ramp current source and sink

.subckt ramp_source vdd vss ib ch ch_b test_h test_hb vcap

* Take the bias into 26 parallel units, 38 nA each
xmnref0 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; matched unit, 26 centre the halves in 18 to 28 ms
xmnref1 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref2 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref3 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref4 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref5 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref6 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref7 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref8 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref9 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref10 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref11 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref12 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref13 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref14 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref15 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref16 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref17 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref18 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref19 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref20 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref21 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref22 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref23 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref24 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnref25 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Copy 14 units into 15 pmos reference units
* The 14 to 15 ratio offsets the p stack's higher current per square, which made the rising
* half 6 % shorter than the falling one at 1 to 1.
xmncopy0 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy1 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy2 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy3 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy4 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy5 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy6 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy7 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy8 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy9 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy10 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy11 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy12 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopy13 ncopy ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmncopyc pb ncas ncopy vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=4 ad=36 as=36 pd=121.2 ps=121.2  ; cascode
xmpref0 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; matched unit
xmpref1 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref2 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref3 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref4 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref5 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref6 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref7 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref8 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref9 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref10 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref11 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref12 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref13 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpref14 pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Bias the low-voltage cascodes
xmnfeed pcas ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; one unit, 40 nA
xmpcasb pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; sets pmos stack vsd
xmpfeed ncas pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; one unit, 40 nA
xmncasb ncas ncas ncasm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; sets nmos stack vds
xmncasm ncasm ncasm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; one unit, lifts the stack top

* Sink 1/260 of the bias, 10 units in series
xmnsa0 nsa_1 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsa1 nsa_2 ib nsa_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsa2 nsa_3 ib nsa_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsa3 nsa_4 ib nsa_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsa4 nsa_5 ib nsa_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsa5 nsa_6 ib nsa_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsa6 nsa_7 ib nsa_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsa7 nsa_8 ib nsa_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsa8 nsa_9 ib nsa_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsa9 nsa ib nsa_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnsac nsad ncas nsa vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; cascode

* Steer the sink current. An idle stack keeps flowing into a dump, so its
* cascode stays biased and the turn brings no glitch.
xmnsaon vcap ch_b nsad vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; falling half
xmnsaoff vdd ch nsad vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; dump

* Add three sink stacks in test mode
xmnst00 nst0_1 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst01 nst0_2 ib nst0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst02 nst0_3 ib nst0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst03 nst0_4 ib nst0_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst04 nst0_5 ib nst0_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst05 nst0_6 ib nst0_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst06 nst0_7 ib nst0_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst07 nst0_8 ib nst0_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst08 nst0_9 ib nst0_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst09 nst ib nst0_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst10 nst1_1 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst11 nst1_2 ib nst1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst12 nst1_3 ib nst1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst13 nst1_4 ib nst1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst14 nst1_5 ib nst1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst15 nst1_6 ib nst1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst16 nst1_7 ib nst1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst17 nst1_8 ib nst1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst18 nst1_9 ib nst1_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst19 nst ib nst1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst20 nst2_1 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst21 nst2_2 ib nst2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst22 nst2_3 ib nst2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst23 nst2_4 ib nst2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst24 nst2_5 ib nst2_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst25 nst2_6 ib nst2_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst26 nst2_7 ib nst2_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst27 nst2_8 ib nst2_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst28 nst2_9 ib nst2_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnst29 nst ib nst2_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmnstc nstd ncas nst vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 ad=7.2 as=7.2 pd=25.2 ps=25.2  ; cascode, three units
xmnston nsad test_h nstd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; test mode
xmnstoff vdd test_hb nstd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; dump

* Source 1/279 of the bias, 10 units in series
xmpsa0 psa_1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpsa1 psa_2 pb psa_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpsa2 psa_3 pb psa_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpsa3 psa_4 pb psa_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpsa4 psa_5 pb psa_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpsa5 psa_6 pb psa_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpsa6 psa_7 pb psa_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpsa7 psa_8 pb psa_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpsa8 psa_9 pb psa_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpsa9 psa pb psa_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpsac psad pcas psa vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2  ; cascode

* Steer the source current
xmpsaon vcap ch_b psad vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; rising half
xmpsaoff vss ch psad vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; dump

* Add three source stacks in test mode
xmpst00 pst0_1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst01 pst0_2 pb pst0_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst02 pst0_3 pb pst0_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst03 pst0_4 pb pst0_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst04 pst0_5 pb pst0_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst05 pst0_6 pb pst0_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst06 pst0_7 pb pst0_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst07 pst0_8 pb pst0_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst08 pst0_9 pb pst0_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst09 pst pb pst0_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst10 pst1_1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst11 pst1_2 pb pst1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst12 pst1_3 pb pst1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst13 pst1_4 pb pst1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst14 pst1_5 pb pst1_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst15 pst1_6 pb pst1_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst16 pst1_7 pb pst1_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst17 pst1_8 pb pst1_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst18 pst1_9 pb pst1_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst19 pst pb pst1_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst20 pst2_1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst21 pst2_2 pb pst2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst22 pst2_3 pb pst2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst23 pst2_4 pb pst2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst24 pst2_5 pb pst2_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst25 pst2_6 pb pst2_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst26 pst2_7 pb pst2_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst27 pst2_8 pb pst2_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst28 pst2_9 pb pst2_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpst29 pst pb pst2_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpstc pstd pcas pst vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=7.2 as=7.2 pd=25.2 ps=25.2  ; cascode, three units
xmpston psad test_hb pstd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; test mode
xmpstoff vss test_h pstd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2  ; dump

* Ramp capacitor, 10 x 5.2 pF
* Sides of 51 um lengthen every half by 4 % over 50 um, which puts the mismatch runs of both
* ss_cold and ff_hot inside 18 to 28 ms, with every test half at 4.5 ms or longer.
xccap0 vcap vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xccap1 vcap vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xccap2 vcap vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xccap3 vcap vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xccap4 vcap vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xccap5 vcap vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xccap6 vcap vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xccap7 vcap vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xccap8 vcap vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xccap9 vcap vss sky130_fd_pr__cap_mim_m3_1 w=51 l=51

* Wire loads. Stack nodes share diffusions and carry none.
cw_ib ib vss 10f
cw_ncopy ncopy vss 10f
cw_pb pb vss 10f
cw_pcas pcas vss 10f
cw_ncas ncas vss 10f
cw_nsa nsa vss 10f
cw_nsad nsad vss 10f
cw_nst nst vss 10f
cw_nstd nstd vss 10f
cw_psa psa vss 10f
cw_psad psad vss 10f
cw_pst pst vss 10f
cw_pstd pstd vss 10f
cw_ncasm ncasm vss 10f

.ends ramp_source
