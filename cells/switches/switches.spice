* Sampling switches of the modulator's integrators

* NMOS switch for a node that sits at VCM
.subckt switch_n a b g vss
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends switch_n

* Transmission gate for the input, which swings over the full scale
.subckt switch_tg_in a b g gb vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends switch_tg_in

* Transmission gate for the references, in the path of the integrating phase
.subckt switch_tg_ref a b g gb vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
.ends switch_tg_ref
