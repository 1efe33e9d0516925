Hold OTA gain and unity-gain frequency into its own capacitor

* supply and bias
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 10
vref vref_src 0 2.5
rref vref_src vref 1k
ibias vdd ib 1u
visns isns_src 0 2.5
risns isns_src isns 10k

* OTA with the follower pair on vg, both followers in the dead zone
xota vdd 0 vref sp vg ib isns hold_ota
xpair vdd 0 vg sp_pair hold_pair
vsp sp_src 0 2.5
rsp sp_src sp_pair 1k

* The inductor closes the loop at DC only, so vg settles near vref and the
* capacitor couples the test signal into the inverting input above a few mHz.
lfb vg sp 1e15
cin sp inj 1
vinj inj 0 dc 0 ac 1

.save v(vg) v(sp)

.control
op
let vg_op = v(vg)
echo "vg_op_v = $&vg_op"
ac dec 20 1m 10meg
let a = v(vg)/v(sp)
let adb = db(a)
let gain_db = adb[0]
echo "gain_db = $&gain_db"
let ugf_hz = -1
meas ac ugf_hz when adb=0 fall=1
if ugf_hz > 0
  let ugf_khz = ugf_hz/1000
  let wu_rad_s = 2*pi*ugf_hz
  echo "ugf_khz = $&ugf_khz"
  echo "wu_rad_s = $&wu_rad_s"
else
  echo "error: no unity-gain crossing"
  quit 1
end
.endc
.end
