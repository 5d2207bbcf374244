* Integrator wake: pd released at 1 us with Ci precharged, clocks from tfirst
.param vcm=0.3 vmid=0.9 ibias=10u
.param tfirst=1.5u

vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvmid vmid 0 {vmid}
ib ibias 0 {ibias}

* Precharge Ci to vmid - vcm, release pd, then start the clocks
vpre pre 0 pwl(0 {vdd} 0.8u {vdd} 0.801u 0)
vpreb preb 0 pwl(0 0 0.8u 0 0.801u {vdd})
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ven en 0 pwl(0 0 {tfirst-300e-9} 0 {tfirst-299e-9} {vdd} {tfirst+cycles*500e-9-300e-9} {vdd}
+ {tfirst+cycles*500e-9-299e-9} 0)
xclocks en p1 p1b p1d p1db p2 p2b p2d p2db clocks

* Sequence written by benches/sequence.py: begin
.param cycles=8
vin vin 0 pwl(
+ 0 1.100000 {tfirst+130e-9} 1.100000 {tfirst+131e-9} 1.100000 {tfirst+630e-9} 1.100000
+ {tfirst+631e-9} 1.100000 {tfirst+1130e-9} 1.100000 {tfirst+1131e-9} 1.100000 {tfirst+1630e-9} 1.100000
+ {tfirst+1631e-9} 1.100000 {tfirst+2130e-9} 1.100000 {tfirst+2131e-9} 1.100000 {tfirst+2630e-9} 1.100000
+ {tfirst+2631e-9} 1.100000 {tfirst+3130e-9} 1.100000 {tfirst+3131e-9} 1.100000)
vref vref 0 pwl(
+ 0 0.500000 {tfirst+380e-9} 0.500000 {tfirst+381e-9} 1.300000 {tfirst+880e-9} 1.300000
+ {tfirst+881e-9} 1.300000 {tfirst+1380e-9} 1.300000 {tfirst+1381e-9} 1.300000 {tfirst+1880e-9} 1.300000
+ {tfirst+1881e-9} 0.500000 {tfirst+2380e-9} 0.500000 {tfirst+2381e-9} 1.300000 {tfirst+2880e-9} 1.300000
+ {tfirst+2881e-9} 1.300000 {tfirst+3380e-9} 1.300000 {tfirst+3381e-9} 1.300000)
* Sequence written by benches/sequence.py: end

* Integrator
xota vdd 0 vcm inn out ibias pd ota
xs1 vin left p1d p1db vdd 0 switch_tg_in
xs2 right vcm p1 0 switch_n
xs3 vref left p2d p2db vdd 0 switch_tg_ref
xs4 right inn p2 0 switch_n
xcs left right sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1 out inn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci2 out inn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xpre_inn inn vcm pre 0 switch_n
xpre_out out vmid pre preb vdd 0 switch_tg_ref

* Sampling branch of the second integrator, the load of this one
xn1 out left2 p1d p1db vdd 0 switch_tg_in
xn2 right2 vcm p1 0 switch_n
xn3 vref left2 p2d p2db vdd 0 switch_tg_ref
xn4 right2 vcm p2 0 switch_n
xcs2 left2 right2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Give every node a DC path, so that a node left floating by a layout fault still
* has an operating point
.option rshunt=1e12

.csparam tstop={tfirst+(cycles+2)*500e-9}

.control
tran 0.2n $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata integrator_wake.dat v(out) v(vin) v(vref) v(p1) v(p1d) v(p2) v(p2d) v(pd)
.endc
