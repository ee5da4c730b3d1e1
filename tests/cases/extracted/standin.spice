* standin.spice: a two-device pfet array, extracted by hand for the reader's tests
* --------------------------------------------------------------------------------------------------
.subckt standin n3 vc vdd vref
X0 n3 n3 vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=20
X1 vref vref vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.58 as=0 ps=0 w=2.5 l=20
Cw0 n3 untied_substrate 1.5e-15
Cw1 vref n3 1.2e-14
Cw2 untied_substrate vref 1.3e-13
Cw3 vref vdd 2e-15
Cw4 vc n3 3e-15
Cw5 n3 m1_0_1 4e-16
Cw6 vc vdd 2.5e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends standin
