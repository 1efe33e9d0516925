Fault flags of 2 nA and 20 nA wires at both turns

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/channel.spice
.param vdd=5 vddl=1.8

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* references through their source impedance
vref_source vref_source 0 2.5
rref vref_source vref 1k
vlo_source vlo_source 0 1.6
rlo vlo_source vlo 1k
vhi_source vhi_source 0 3.4
rhi vhi_source vhi 1k
vtest_source test_source 0 0
rtest test_source test 1k

* wires of 2 nA and 20 nA peak
.model wire2n nanowire ipk=2n
.model wire20n nanowire ipk=20n

* one channel per wire and turn: b for the bottom turn, t for the top one
.subckt fault_channel vdd vddl vref vlo vhi test sens_p sens_n fault_n fault_p
iibias 0 ibias 1u
ribias ibias 0 10g
cpad_p sens_p 0 0.5p
cpad_n sens_n 0 0.5p
cload_ch ch 0 20f
cload_xflag xflag 0 20f
cload_fault_n fault_n 0 20f
cload_fault_p fault_p 0 20f
cload_test_l test_l 0 20f
xchan vdd 0 vddl vref vlo vhi ibias test sens_p sens_n ch xflag fault_n fault_p test_l channel
.ends fault_channel

xb2 vdd vddl vref vlo vhi test sens_p_b2 sens_n_b2 fault_n_b2 fault_p_b2 fault_channel
xt2 vdd vddl vref vlo vhi test sens_p_t2 sens_n_t2 fault_n_t2 fault_p_t2 fault_channel
xb20 vdd vddl vref vlo vhi test sens_p_b20 sens_n_b20 fault_n_b20 fault_p_b20 fault_channel
xt20 vdd vddl vref vlo vhi test sens_p_t20 sens_n_t20 fault_n_t20 fault_p_t20 fault_channel
nb2 sens_n_b2 sens_p_b2 wire2n
nt2 sens_n_t2 sens_p_t2 wire2n
nb20 sens_n_b20 sens_p_b20 wire20n
nt20 sens_n_t20 sens_p_t20 wire20n

* 1 ms of ramp before each turn
* bottom turns: falling, NMOS follower on
.ic v(xb2.xchan.vcap)=1.69 v(xb2.xchan.xlatch.q)=0 v(xb2.xchan.xflag5)=0
.ic v(xb20.xchan.vcap)=1.69 v(xb20.xchan.xlatch.q)=0 v(xb20.xchan.xflag5)=0
.nodeset v(xb2.xchan.vg)=3.0 v(xb20.xchan.vg)=3.0

* top turns: rising, PMOS follower on
.ic v(xt2.xchan.vcap)=3.31 v(xt2.xchan.xlatch.qn)=0 v(xt2.xchan.xflag5_b)=0
.ic v(xt20.xchan.vcap)=3.31 v(xt20.xchan.xlatch.qn)=0 v(xt20.xchan.xflag5_b)=0
.nodeset v(xt2.xchan.vg)=2.0 v(xt20.xchan.vg)=2.0

.save v(vddl) v(fault_n_b2) v(fault_p_t2) v(fault_n_b20) v(fault_p_t20)
+ v(xb2.xchan.set) v(xb20.xchan.set) v(xt2.xchan.reset) v(xt20.xchan.reset)
+ v(xb2.xchan.vg) v(xb20.xchan.vg) v(xt2.xchan.vg) v(xt20.xchan.vg)
+ v(xb2.xchan.xfault.ven) v(xb20.xchan.xfault.ven) v(xt2.xchan.xfault.vep) v(xt20.xchan.xfault.vep)
.tran 1u 1.4m 0 5u

.control
set wr_singlescale
set wr_vecnames
run
wrdata fault.dat v(vddl) v(fault_n_b2) v(fault_p_t2) v(fault_n_b20) v(fault_p_t20) v(xb2.xchan.set) v(xb20.xchan.set) v(xt2.xchan.reset) v(xt20.xchan.reset) v(xb2.xchan.vg) v(xb20.xchan.vg) v(xt2.xchan.vg) v(xt20.xchan.vg) v(xb2.xchan.xfault.ven) v(xb20.xchan.xfault.ven) v(xt2.xchan.xfault.vep) v(xt20.xchan.xfault.vep)
.endc

.end
