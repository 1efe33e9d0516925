nanowire model sweep
* @OSDI@ is replaced with the compiled model's path by the test

.control
pre_osdi @OSDI@
.endc

.model wire100n nanowire ipk=100n cwire=0
.model wire1u nanowire ipk=1u cwire=0
.model wire10u nanowire ipk=10u cwire=0
.model wire1u_cap nanowire ipk=1u

* triangle at 90 V/s, -0.9 V to +0.9 V and back
vsweep sweep 0 pwl(0 -0.9 20m 0.9 40m -0.9)

* each wire on its own current probe
va sweep a 0
vb sweep b 0
vc sweep c 0
vd sweep d 0
Nw1 a 0 wire100n
Nw2 b 0 wire1u
Nw3 c 0 wire10u
Nw4 d 0 wire1u_cap

.control
set wr_singlescale
set wr_vecnames
tran 2u 40m 0 2u
let i100n = i(va)
let i1u = i(vb)
let i10u = i(vc)
let i1u_cap = i(vd)
wrdata nanowire_sweep.dat v(sweep) i100n i1u i10u i1u_cap
.endc
.end
