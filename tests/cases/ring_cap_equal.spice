* ring nets with 10 fF each, one coupling capacitor between two of them
.subckt vco_core vdd vss out_p out_n
C0 ring1_p VSUBS 6f
C1 ring1_n VSUBS 6f
C2 ring2_p VSUBS 10f
C3 ring2_n VSUBS 10.0e-15
C4 ring3_p VSUBS 0.010p
C5 ring3_n VSUBS 10f
C6 ring1_p ring1_n
+ 4f
C7 out_p VSUBS 3f
X1 ring1_p bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends
