* One ramp period from a falling half

* capacitor 20 mV above VLO, CH low
* Hold XFLAG low and start VG on the NMOS side for the operating point.
.ic v(xchan.vcap)=1.62 v(xchan.xlatch.q)=0 v(xchan.xflag5)=0
* Start the kick done and not run, which holds it off until the first window. Left free, the
* kick's state loops gave the operating point no solution at ss_cold and ngspice fell back to a
* transient start.
.ic v(xchan.xkick.done_k)=0 v(xchan.xkick.run)=0
.nodeset v(xchan.vg)=3.2

.save v(ch) v(xflag) v(xchan.vg) v(vref) v(sens_n) v(sens_p) v(vddl) i(vdd) i(vddl) i(vprobe)
.tran 1u 64m 0 5u

.control
set wr_singlescale
set wr_vecnames
* Stop at the CH rise that closes the period (the first rise after 30 ms, since no half of
* 18 to 28 ms leaves CH high there), then run on 1.5 ms for the edges of that turn. The
* 64 ms limit leaves room for two 30 ms halves.
stop when time > 30m when v(ch) > 0.6
run
let stop_at = time[length(time) - 1] + 1.5e-3
delete all
stop when time > $&stop_at
resume
let vg = v(xchan.vg)
let idd = -i(vdd) - i(vddl)
let iwire = i(vprobe)
wrdata gap.dat v(ch) v(xflag) vg v(vref) v(sens_n) v(sens_p) v(vddl) idd iwire
.endc
