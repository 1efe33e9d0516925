* Channel testbench fixture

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

* bias current into the pin, from a source of 10 GOhm
iibias 0 ibias 1u
ribias ibias 0 10g

* test pin from a 5 V driver
vtest_source test_source 0 {test_level}
rtest test_source test 1k

* pads
cpad_p sens_p 0 0.5p
cpad_n sens_n 0 0.5p

* standard-cell inputs on the outputs
cload_ch ch 0 20f
cload_xflag xflag 0 20f
cload_fault_n fault_n 0 20f
cload_fault_p fault_p 0 20f
cload_test_l test_l 0 20f

xchan vdd 0 vddl vref vlo vhi ibias test sens_p sens_n ch xflag fault_n fault_p test_l channel
