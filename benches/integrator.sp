* Switched-capacitor integrator, Cs = 0.5 pF and Ci = 1 pF, with transistor switches and XSPICE clocks
.param vcm=0.3 vmid=0.9 ibias=10u
.param tfirst=3u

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
.param cycles=24
vin vin 0 pwl(
+ 0 0.500000 {tfirst+130e-9} 0.500000 {tfirst+131e-9} 0.553333 {tfirst+630e-9} 0.553333
+ {tfirst+631e-9} 0.606667 {tfirst+1130e-9} 0.606667 {tfirst+1131e-9} 0.660000 {tfirst+1630e-9} 0.660000
+ {tfirst+1631e-9} 0.713333 {tfirst+2130e-9} 0.713333 {tfirst+2131e-9} 0.766667 {tfirst+2630e-9} 0.766667
+ {tfirst+2631e-9} 0.820000 {tfirst+3130e-9} 0.820000 {tfirst+3131e-9} 0.873333 {tfirst+3630e-9} 0.873333
+ {tfirst+3631e-9} 0.926667 {tfirst+4130e-9} 0.926667 {tfirst+4131e-9} 0.980000 {tfirst+4630e-9} 0.980000
+ {tfirst+4631e-9} 1.033333 {tfirst+5130e-9} 1.033333 {tfirst+5131e-9} 1.086667 {tfirst+5630e-9} 1.086667
+ {tfirst+5631e-9} 1.140000 {tfirst+6130e-9} 1.140000 {tfirst+6131e-9} 1.193333 {tfirst+6630e-9} 1.193333
+ {tfirst+6631e-9} 1.246667 {tfirst+7130e-9} 1.246667 {tfirst+7131e-9} 1.300000 {tfirst+7630e-9} 1.300000
+ {tfirst+7631e-9} 1.300000 {tfirst+8130e-9} 1.300000 {tfirst+8131e-9} 1.300000 {tfirst+8630e-9} 1.300000
+ {tfirst+8631e-9} 0.500000 {tfirst+9130e-9} 0.500000 {tfirst+9131e-9} 0.500000 {tfirst+9630e-9} 0.500000
+ {tfirst+9631e-9} 1.300000 {tfirst+10130e-9} 1.300000 {tfirst+10131e-9} 0.500000 {tfirst+10630e-9} 0.500000
+ {tfirst+10631e-9} 1.300000 {tfirst+11130e-9} 1.300000 {tfirst+11131e-9} 0.500000)
vref vref 0 pwl(
+ 0 0.500000 {tfirst+380e-9} 0.500000 {tfirst+381e-9} 0.500000 {tfirst+880e-9} 0.500000
+ {tfirst+881e-9} 1.300000 {tfirst+1380e-9} 1.300000 {tfirst+1381e-9} 0.500000 {tfirst+1880e-9} 0.500000
+ {tfirst+1881e-9} 0.500000 {tfirst+2380e-9} 0.500000 {tfirst+2381e-9} 0.500000 {tfirst+2880e-9} 0.500000
+ {tfirst+2881e-9} 1.300000 {tfirst+3380e-9} 1.300000 {tfirst+3381e-9} 0.500000 {tfirst+3880e-9} 0.500000
+ {tfirst+3881e-9} 0.500000 {tfirst+4380e-9} 0.500000 {tfirst+4381e-9} 1.300000 {tfirst+4880e-9} 1.300000
+ {tfirst+4881e-9} 0.500000 {tfirst+5380e-9} 0.500000 {tfirst+5381e-9} 1.300000 {tfirst+5880e-9} 1.300000
+ {tfirst+5881e-9} 1.300000 {tfirst+6380e-9} 1.300000 {tfirst+6381e-9} 1.300000 {tfirst+6880e-9} 1.300000
+ {tfirst+6881e-9} 1.300000 {tfirst+7380e-9} 1.300000 {tfirst+7381e-9} 0.500000 {tfirst+7880e-9} 0.500000
+ {tfirst+7881e-9} 1.300000 {tfirst+8380e-9} 1.300000 {tfirst+8381e-9} 1.300000 {tfirst+8880e-9} 1.300000
+ {tfirst+8881e-9} 1.300000 {tfirst+9380e-9} 1.300000 {tfirst+9381e-9} 0.500000 {tfirst+9880e-9} 0.500000
+ {tfirst+9881e-9} 0.500000 {tfirst+10380e-9} 0.500000 {tfirst+10381e-9} 1.300000 {tfirst+10880e-9} 1.300000
+ {tfirst+10881e-9} 0.500000 {tfirst+11380e-9} 0.500000 {tfirst+11381e-9} 1.300000)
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
wrdata integrator.dat v(out) v(vin) v(vref) v(p1) v(p1d) v(p2) v(p2d) v(pd)
.endc
