Channel gap, 10 uA wire

.include ../circuits/channel.spice
.param vdd=5 vddl=1.8 test_level=0
.include channel_tb.spice
.include gap_run.spice

* wire with its current probe
.model wire nanowire ipk=10u
vprobe sens_n wire_n 0
nsens wire_n sens_p wire

.end
