Fault comparators with a follower pair held at VREF
.include ../circuits/fault_comp.spice
.param vdd=5 vddl=1.8

* One channel front: follower pair, ideal hold loop, wire current iw drawn from sens_p
.subckt front vdd vref_src fault_n fault_p vg sens_p params: iw=2.45n
vsup vdd vdd_fc 0
iibn vdd ib_n 1u
iibp vdd ib_p 1u
rvref vref_src vref 1k
vcap vg vg_fc dc 0 ac 1
xfc vdd_fc 0 sens_p vg_fc ib_n ib_p fault_n fault_p fault_comp
cln fault_n 0 20f
clp fault_p 0 20f

* Follower pair stand-in, bodies on sens_p
xfn vdd vg sens_p sens_p sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xfp 0 vg sens_p sens_p sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
csens sens_p 0 5p
iwire sens_p 0 {iw}

* Hold sens_p at VREF
evg vg vref_src vref_src sens_p 1e4
.ends front

* Supplies and references
vvdd vdd 0 {vdd}
vref vref_src 0 2.5

* Wire at 2.45 nA and 20 nA, sourced by the NMOS (n) or sunk by the PMOS (p)
xn2 vdd vref_src fn_n2 fp_n2 vg_n2 sp_n2 front iw=2.45n
xn20 vdd vref_src fn_n20 fp_n20 vg_n20 sp_n20 front iw=20n
xp2 vdd vref_src fn_p2 fp_p2 vg_p2 sp_p2 front iw=-2.45n
xp20 vdd vref_src fn_p20 fp_p20 vg_p20 sp_p20 front iw=-20n

* Comparator trip points, VG ramped up and down through each replica level
* Sweep 0.6 V round each replica level at 0.4 mV/us, wide enough for the replicas at every
* corner and supply. Average the two trip points of each comparator, so that its delay cancels. A dc sweep
* stalls in gmin stepping wherever the Schmitt triggers switch.
vgsweep vgs 0 pwl(0 2.5 50u 2.5 60u 2.6 1560u 3.2 3060u 2.6 3070u 1.5 4570u 2.1 6070u 1.5)
iibn_off vdd ib_n_off 1u
iibp_off vdd ib_p_off 1u
xoff vdd 0 vref_src vgs ib_n_off ib_p_off fo_n fo_p fault_comp

.save v(fn_n2) v(fn_n20) v(fn_p2) v(fn_p20) v(fp_n2) v(fp_n20) v(fp_p2) v(fp_p20)
.save v(vg_n2) v(vg_n20) v(vg_p2) v(vg_p20) v(sp_n2) v(sp_p2)
.save v(xn2.xfc.ven) v(xn20.xfc.ven) v(xp2.xfc.vep) v(xp20.xfc.vep)
.save i(v.xn2.vsup) i(v.xp20.vsup)
.save v(vgs) v(xoff.o2n) v(xoff.o2p) v(xoff.ven) v(xoff.vep)
.save i(v.xn2.vcap) i(v.xp2.vcap)
.save @m.xn2.xfc.xmrn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp2.xfc.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id]
* Gear, as in the channel benches
.option method=gear
.tran 10n 46u 0 10n

.control
  run

  * Replica currents
  meas tran ithn FIND @m.xn2.xfc.xmrn.msky130_fd_pr__nfet_g5v0d10v5[id] AT=24u
  meas tran ithp FIND @m.xp2.xfc.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id] AT=34u
  let ith_n_na = abs(ithn)*1e9
  let ith_p_na = abs(ithp)*1e9
  echo "ith_n_na = $&ith_n_na"
  echo "ith_p_na = $&ith_p_na"

  * Margins where the logic would sample, positive when the verdict is right
  meas tran vgn2 FIND v(vg_n2) AT=25u
  meas tran ven2 FIND v(xn2.xfc.ven) AT=25u
  meas tran vgn20 FIND v(vg_n20) AT=25u
  meas tran ven20 FIND v(xn20.xfc.ven) AT=25u
  meas tran vgp2 FIND v(vg_p2) AT=35u
  meas tran vep2 FIND v(xp2.xfc.vep) AT=35u
  meas tran vgp20 FIND v(vg_p20) AT=35u
  meas tran vep20 FIND v(xp20.xfc.vep) AT=35u
  let margin_n_2na_mv = (ven2 - vgn2)*1000
  let margin_n_20na_mv = (vgn20 - ven20)*1000
  let margin_p_2na_mv = (vgp2 - vep2)*1000
  let margin_p_20na_mv = (vep20 - vgp20)*1000
  echo "margin_n_2na_mv = $&margin_n_2na_mv"
  echo "margin_n_20na_mv = $&margin_n_20na_mv"
  echo "margin_p_2na_mv = $&margin_p_2na_mv"
  echo "margin_p_20na_mv = $&margin_p_20na_mv"

  * Verdict levels at two moments each, 1 = fault
  meas tran qn2a FIND v(fn_n2) AT=14u
  meas tran qn20a FIND v(fn_n20) AT=14u
  meas tran qp2a FIND v(fp_p2) AT=24u
  meas tran qp20a FIND v(fp_p20) AT=24u
  meas tran qn2 FIND v(fn_n2) AT=44u
  meas tran qn20 FIND v(fn_n20) AT=44u
  meas tran qp2 FIND v(fp_p2) AT=44u
  meas tran qp20 FIND v(fp_p20) AT=44u
  let fault_n_2na = 0
  if qn2a > 2.5 & qn2 > 2.5
    let fault_n_2na = 1
  end
  let fault_n_20na = 1
  if qn20a < 2.5 & qn20 < 2.5
    let fault_n_20na = 0
  end
  let fault_p_2na = 0
  if qp2a > 2.5 & qp2 > 2.5
    let fault_p_2na = 1
  end
  let fault_p_20na = 1
  if qp20a < 2.5 & qp20 < 2.5
    let fault_p_20na = 0
  end
  echo "fault_n_2na = $&fault_n_2na"
  echo "fault_n_20na = $&fault_n_20na"
  echo "fault_p_2na = $&fault_p_2na"
  echo "fault_p_20na = $&fault_p_20na"

  * Supply current with both verdicts settled, ib pins included
  meas tran isup_n2 AVG i(v.xn2.vsup) FROM=41u TO=44.5u
  meas tran isup_p20 AVG i(v.xp20.vsup) FROM=41u TO=44.5u
  let i_supply_ua = isup_n2*1e6 + 2
  let i_supply_p20_ua = isup_p20*1e6 + 2
  echo "i_supply_ua = $&i_supply_ua"
  echo "i_supply_p20_ua = $&i_supply_p20_ua"

  * Comparator offsets, mean trip point minus replica voltage
  tran 0.2u 6.08m 0 0.5u
  meas tran vup_n FIND v(vgs) WHEN v(xoff.o2n)=2.5 FALL=1
  meas tran vdn_n FIND v(vgs) WHEN v(xoff.o2n)=2.5 RISE=1
  meas tran ve_n FIND v(xoff.ven) WHEN v(xoff.o2n)=2.5 FALL=1
  let offset_n_mv = ((vup_n + vdn_n)/2 - ve_n)*1000
  echo "offset_n_mv = $&offset_n_mv"
  meas tran vup_p FIND v(vgs) WHEN v(xoff.o2p)=2.5 RISE=1
  meas tran vdn_p FIND v(vgs) WHEN v(xoff.o2p)=2.5 FALL=2
  meas tran ve_p FIND v(xoff.vep) WHEN v(xoff.o2p)=2.5 RISE=1
  let offset_p_mv = ((vup_p + vdn_p)/2 - ve_p)*1000
  echo "offset_p_mv = $&offset_p_mv"

  * VG pin capacitance at 10 kHz
  op
  ac lin 1 10k 10k
  let c_vg_n2_ff = -imag(i(v.xn2.vcap))/(2*pi*10k)*1e15
  let c_vg_p2_ff = -imag(i(v.xp2.vcap))/(2*pi*10k)*1e15
  echo "c_vg_n2_ff = $&c_vg_n2_ff"
  echo "c_vg_p2_ff = $&c_vg_p2_ff"
.endc
.end
