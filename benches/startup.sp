Channel power-up with the ramp capacitor discharged

.include ../circuits/channel.spice
.param vdd=5 vddl=1.8

* supplies and references rise together in 20 us
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
vref_source vref_source 0 pwl(0 0 20u 2.5)
rref vref_source vref 1k
vlo_source vlo_source 0 pwl(0 0 20u 1.6)
rlo vlo_source vlo 1k
vhi_source vhi_source 0 pwl(0 0 20u 3.4)
rhi vhi_source vhi 1k
iibias 0 ibias pwl(0 0 20u 1u)
ribias ibias 0 10g
vtest_source test_source 0 0
rtest test_source test 1k

* pads, wire and output loads
cpad_p sens_p 0 0.5p
cpad_n sens_n 0 0.5p
.model wire nanowire ipk=1u
nsens sens_n sens_p wire
cload_ch ch 0 20f
cload_xflag xflag 0 20f
cload_fault_n fault_n 0 20f
cload_fault_p fault_p 0 20f
cload_test_l test_l 0 20f

xchan vdd 0 vddl vref vlo vhi ibias test sens_p sens_n ch xflag fault_n fault_p test_l channel

* every node starts at 0 V
* The run lasts 110 ms. At ss_cold the ramp source's ten-unit stacks charge their own nodes
* from 0 V with their 4.5 nA for about 18 ms before the capacitor moves, so the power-up half
* ends near 67 ms and the second turn comes near 94 ms, more than a tenth of the run before its end.
.save v(xchan.vcap) v(sens_p) v(vref) v(ch) v(xflag) v(vddl)
.tran 1u 110m 0 10u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(xchan.vcap) v(sens_p) v(vref) v(ch) v(xflag) v(vddl)
.endc

.end
