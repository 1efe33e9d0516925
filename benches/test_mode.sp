Channel gap in test mode, 1 MOhm resistor

.include ../circuits/channel.spice
.param vdd=5 vddl=1.8 test_level={vdd}
.include channel_tb.spice

* capacitor 20 mV above VLO, CH low
* Hold XFLAG low and start VG on the NMOS side for the operating point.
.ic v(xchan.vcap)=1.62 v(xchan.xlatch.q)=0 v(xchan.xflag5)=0
* Start the kick done and not run, which holds it off until the first window. Left free, the
* kick's state loops gave the operating point no solution at ss_cold and ngspice fell back to a
* transient start.
.ic v(xchan.xkick.done_k)=0 v(xchan.xkick.run)=0
.nodeset v(xchan.vg)=3.2

.save v(ch) v(xflag) v(xchan.vg) v(vref) v(xchan.xswitch.rt) v(sens_p) v(vddl) i(vdd) i(vddl)
.tran 0.2u 20m 0 5u

.control
set wr_singlescale
set wr_vecnames
* Stop at the CH rise that closes the period (the first rise after 8 ms, since no test half
* of 4 to 8 ms leaves CH high there), then run on 1.5 ms for the edges of that turn
stop when time > 8m when v(ch) > 0.6
run
let stop_at = time[length(time) - 1] + 1.5e-3
delete all
stop when time > $&stop_at
resume
let vg = v(xchan.vg)
let sens_n = v(xchan.xswitch.rt)
let idd = -i(vdd) - i(vddl)
let iwire = 0 * idd
wrdata gap.dat v(ch) v(xflag) vg v(vref) sens_n v(sens_p) v(vddl) idd iwire
.endc

.end
