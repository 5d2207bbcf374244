* ota, extracted by Magic
* A hand-written case in the form of signoff's extraction, not the output of a run
* X5 and X6 are two fingers of a dummy on mir, and X7 is no dummy because its gate is on tail
.subckt ota vdd vss inp inn out ibias pd
X0 out n1 vss vss sky130_fd_pr__nfet_01v8 ad=6 pd=40 as=6.96 ps=44.74 w=36 l=0.5
X1 n1 inp tail tail sky130_fd_pr__pfet_01v8 ad=5 pd=40 as=7.25 ps=52.9 w=40 l=0.5
X2 n1 mir vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=1.45 ps=10.58 w=5 l=2
X3 z out sky130_fd_pr__cap_mim_m3_1 l=24.5 w=24.5
X4 n1 z vss sky130_fd_pr__res_xhigh_po_5p73 l=2.08
X5 mir mir mir tail sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.4
X6 mir mir mir tail sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.4
X7 mir tail mir tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.4
Cw0 ibias out 7.95e-15
Cw1 inn inp 2.595e-15
Cw2 inn out 1.2e-15
Cw3 mir n1 1.573e-15
Cw4 n1 out 3.529e-15
Cw5 n1 tail 9.663e-15
Cw6 n1 vss 7.76e-15
Cw7 n1 z 2.337e-16
Cw8 out vdd 6.997e-15
Cw9 out vss 1.792e-14
Cw10 out z 5.336e-14
Cw11 vdd vss 3.664e-14
Cw12 vss z 5.995e-15
.ends ota
