* Ideal switches and a MiM stand-in for the integrator benches' own tests
.model closed_high sw vt={vdd/2} vh=0.01 ron=1 roff=1e15

.subckt switch_n a b g vss
s1 a b g vss closed_high
.ends switch_n

.subckt switch_tg_in a b g gb vdd vss
s1 a b g vss closed_high
.ends switch_tg_in

.subckt switch_tg_ref a b g gb vdd vss
s1 a b g vss closed_high
.ends switch_tg_ref

* The kit's area capacitance, 2 fF/um2 with 0.15 um added to each side
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15*(w+0.15)*(l+0.15)}
.ends sky130_fd_pr__cap_mim_m3_1
