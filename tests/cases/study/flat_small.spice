* Hand-written netlist in the form of Magic's flat.spice, for the slew probe's tests

.subckt flat
X0 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=7 l=0.6
X1 tail inp n1 tail sky130_fd_pr__pfet_01v8 w=7 l=0.6
X2 mir inn tail tail sky130_fd_pr__pfet_01v8 w=7 l=0.6
X3 vdd ibias tail vdd sky130_fd_pr__pfet_01v8 w=7 l=1
X4 mir mir tail tail sky130_fd_pr__pfet_01v8 w=7 l=0.6
X5 z out sky130_fd_pr__cap_mim_m3_1 l=21 w=21
C0 tail vss 1f
.ends
