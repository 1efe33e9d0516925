Fault comparator thresholds as follower currents

* supply and bias
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 10
ibn vdd ib_n 1u
ibp vdd ib_p 1u
vhalf half 0 {vdd/2}

* Comparators with their replicas on a held sens_p, and a follower pair on the same vg
* whose current at each trip point is the threshold that a wire sees
xfault vdd 0 spf vg ib_n ib_p fault_n fault_p fault_comp
vspf spf 0 2.5
xpair vdd 0 vg sp hold_pair
vsp sp_src 0 2.5
rsp sp_src sp 1
cln fault_n 0 20f
clp fault_p 0 20f

* VG up and back through VE_N, then down and back through VE_P, at 42 V/s.
* A dc sweep stalls where the Schmitt triggers switch, so the trip points come from
* a slow ramp, and the currents at the two trips of each comparator are averaged
* geometrically to cancel its delay. Four times faster reads about 1% high.
vvg vg 0 pwl(0 2.55 0.2m 2.55 19.4m 3.35 38.6m 2.55 38.9m 2.45 39.2m 2.45 68m 1.25 96.8m 2.45)

.save v(vg) v(fault_n) v(fault_p) v(half) i(vsp)
.tran 16u 96.8m 0 16u

.control
run
let half = v(half)[0]

* Find the trips of each comparator, both ways
let t_n_up = -1
let t_n_dn = -1
let t_p_dn = -1
let t_p_up = -1
meas tran t_n_up when v(fault_n)=half fall=1 from=0.2m to=19.4m
meas tran t_n_dn when v(fault_n)=half rise=1 from=19.4m to=38.6m
meas tran t_p_dn when v(fault_p)=half fall=1 from=39.2m to=68m
meas tran t_p_up when v(fault_p)=half rise=1 from=68m to=96.8m
if t_n_up < 0 | t_n_dn < 0
  echo "error: fault_n did not switch on the VG ramp"
  quit 1
end
if t_p_dn < 0 | t_p_up < 0
  echo "error: fault_p did not switch on the VG ramp"
  quit 1
end

* Read the follower currents and VG at the trips
let i_n_up = 0
let i_n_dn = 0
let i_p_dn = 0
let i_p_up = 0
let vg_n_up = 0
let vg_n_dn = 0
let vg_p_dn = 0
let vg_p_up = 0
meas tran i_n_up find i(vsp) at=t_n_up
meas tran i_n_dn find i(vsp) at=t_n_dn
meas tran i_p_dn find i(vsp) at=t_p_dn
meas tran i_p_up find i(vsp) at=t_p_up
meas tran vg_n_up find v(vg) at=t_n_up
meas tran vg_n_dn find v(vg) at=t_n_dn
meas tran vg_p_dn find v(vg) at=t_p_dn
meas tran vg_p_up find v(vg) at=t_p_up
if i_n_up <= 0 | i_n_dn <= 0 | i_p_dn >= 0 | i_p_up >= 0
  echo "error: a follower carried no current at its comparator's trip"
  quit 1
end
if vg_n_up <= 0 | vg_n_dn <= 0 | vg_p_dn <= 0 | vg_p_up <= 0
  echo "error: no VG at a trip"
  quit 1
end
let ith_n_na = 1e9*sqrt(i_n_up*i_n_dn)
let ith_p_na = 1e9*sqrt(i_p_dn*i_p_up)
let ve_n_mv = 1000*((vg_n_up + vg_n_dn)/2 - 2.5)
let ve_p_mv = 1000*(2.5 - (vg_p_dn + vg_p_up)/2)
echo "ve_n_mv = $&ve_n_mv"
echo "ve_p_mv = $&ve_p_mv"
echo "ith_n_na = $&ith_n_na"
echo "ith_p_na = $&ith_p_na"

* Print both thresholds under one name, for the row
echo "ith_na = $&ith_n_na"
echo "ith_na = $&ith_p_na"
.endc
.end
