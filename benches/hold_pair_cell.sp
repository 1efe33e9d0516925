Follower pair gate-source voltages and capacitance on sens_p

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 10

* pair with vg driven and sens_p held at vref
xpair vdd 0 vg sp hold_pair
vvg vg_src 0 2.5
rvg vg_src vg 1k
vsp sp_src 0 dc 2.5 ac 1
rsp sp_src sp 1

.save v(vg) v(sp) i(vsp)

.control
* gate voltage at 100 nA through each follower
dc vvg 1.0 4.0 1m
let isp = i(vsp)
let vg_n = -1
let vg_p = -1
meas dc vg_p when isp=-100n rise=1
meas dc vg_n when isp=100n rise=1
if vg_n > 0
  let vgs_n_mv = 1000*(vg_n - 2.5)
  echo "vgs_n_mv = $&vgs_n_mv"
else
  echo "error: nmos follower never reached 100 nA"
  quit 1
end
if vg_p > 0
  let vsg_p_mv = 1000*(2.5 - vg_p)
  echo "vsg_p_mv = $&vsg_p_mv"
else
  echo "error: pmos follower never reached 100 nA"
  quit 1
end
let dead_mv = vgs_n_mv + vsg_p_mv
echo "dead_zone_100n_mv = $&dead_mv"

* capacitance on sens_p with vg at vref, both followers off
ac lin 1 10k 10k
let csens_pf = 1e12*imag(-i(vsp))/(2*pi*10e3)
echo "csens_pf = $&csens_pf"
.endc
.end
