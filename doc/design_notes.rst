Design notes
============

Each entry is a failure met while building the channel, with its cause and its fix. The
command that showed it is given where a run showed it.

Nanowire model: instance parameters refused
-------------------------------------------

ngspice refused ``ipk`` on an instance line of the nanowire model ("unknown parameter"),
because the compiled model declares its parameters as model parameters. Each bench
therefore gives the peak on a ``.model`` line (``.model wire nanowire ipk=1u``) and uses
one model per wire.

Fault margins: the wire is below its peak at the latching edge
--------------------------------------------------------------

The bench model puts its peak 1.2 V from the crossing, which is the start of each half.
At the end of a half, where the fault flags are latched, the wire is 0.6 V from its
crossing and carries 0.84 of its peak. A 20 nA wire then gives 16.8 nA plus 0.45 nA of
displacement current (17.3 nA) in the follower, and a 2 nA wire 2.1 nA. With Ith at 7 nA
the margins are factors of 2.5 and 3.3, against the 2.9 on each side that the plan
assumed. The threshold was kept at 7 nA, and the fault bench prints each margin in mV.
