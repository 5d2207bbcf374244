* ota, extracted by Magic
* A hand-written case in the form of signoff's extraction with wire resistance, not the output of a run
* It is ota.spice with its nets cut into pieces, and its pairs split and written in either order
.subckt ota vdd vss inp inn out ibias pd
X0 out__label4xt0 n1__a_140_3245t21 vss__label6xt4 vss__label6xt3 sky130_fd_pr__nfet_01v8 ad=6 pd=40 as=6.96 ps=44.74 w=36 l=0.5
X1 n1__a_140_3245t17 inp__label0xt4 tail__w_n53_2955t29 tail__w_n53_2955t24 sky130_fd_pr__pfet_01v8 ad=5 pd=40 as=7.25 ps=52.9 w=40 l=0.5
X2 n1__a_140_3245t10 mir__a_140_133t5 vss__label6xt7 vss__label6xt6 sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=1.45 ps=10.58 w=5 l=2
X3 z out__label4xt17 sky130_fd_pr__cap_mim_m3_1 l=24.5 w=24.5
X4 n1__a_140_3245t1 z__a_4992_200t0 vss__label6xt14 sky130_fd_pr__res_xhigh_po_5p73 l=2.08
X5 mir__a_140_133t2 mir__a_140_133t0 mir__a_140_133t1 tail__w_n53_2955t8 sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.4
X6 mir__a_140_133t4 mir__a_140_133t3 mir__a_140_133t4 tail sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.4
X7 mir__a_140_133t6 tail__w_n53_2955t9 mir__a_140_133t7 tail__w_n53_2955t10 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.4
Rw0 out out__label4xt17 0.1415
Rw1 out out__label4xn16 47.9682
Rw2 out__label4xn16 out__label4xt0 4466.1
Rw3 n1 n1__a_140_3245n1 8.9005
Rw4 n1__a_140_3245n1 n1__a_140_3245t21 249.085
Rw5 n1__a_140_3245n1 n1__a_140_3245t17 263.777
Rw6 n1__a_140_3245n1 n1__a_140_3245t10 225.065
Rw7 n1__a_140_3245n1 n1__a_140_3245t1 1.938
Rw8 z z__a_4992_200t0 0.2531
Cw0 ibias__label1xn11 out__label4xt17 7.95e-15
Cw1 inn__label3xt2 inp__label0xt4 2.595e-15
Cw2 inn__label3xn4 out__label4xn16 1.2e-15
Cw3 mir__a_140_133n13 n1__a_140_3245n1 1.573e-15
Cw4 n1__a_140_3245n1 out__label4xt17 2.1e-15
Cw5 out__label4xn16 n1__a_140_3245t17 1.429e-15
Cw6 n1__a_140_3245n1 tail__w_n53_2955n417 9.663e-15
Cw7 n1__a_140_3245n1 vss 7.76e-15
Cw8 n1__a_140_3245t1 z__a_4992_200t0 2.337e-16
Cw9 out__label4xt17 vdd__label5xn1065 6.997e-15
Cw10 out__label4xt17 vss 1.2e-14
Cw11 vss__label6xt4 out__label4xn16 5.92e-15
Cw12 out__label4xt17 z 4e-14
Cw13 z__a_4992_200t0 out__label4xn16 1.336e-14
Cw14 vdd__label5xn1065 vss 3.664e-14
Cw15 vss z__a_4992_200t0 5.995e-15
Cw16 out__label4xt17 out__label4xn16 4.1e-16
Cw17 vss vss__label6xt4 2.2e-16
.ends ota
