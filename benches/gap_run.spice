* One ramp period from a falling half

* capacitor 20 mV above VLO, CH low
.ic v(xchan.vcap)=1.62 v(xchan.xlatch.q)=0

.save v(ch) v(xflag) v(xchan.vg) v(vref) v(sens_n) v(sens_p) v(vddl) i(vdd) i(vddl) i(vprobe)
.tran 1u 52m 0 5u

.control
set wr_singlescale
set wr_vecnames
run
let vg = v(xchan.vg)
let idd = -i(vdd) - i(vddl)
let iwire = i(vprobe)
wrdata gap.dat v(ch) v(xflag) vg v(vref) v(sens_n) v(sens_p) v(vddl) idd iwire
.endc
