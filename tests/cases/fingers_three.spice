* three fingers of one pair device, a shorted dummy, a gate-tied dummy
.subckt pair vdd vss a b tail
X0 a g tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.6 ps=4.4 w=2 l=0.15
X1 tail g a vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.6 as=1.2
+ ps=8.8 w=2 l=0.15
X2 a g tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.6 ps=4.4 w=2 l=0.15
X3 b g tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.6 ps=4.4 w=2 l=0.3
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0 ps=0 w=2 l=0.15
X5 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=2 l=0.15
X6 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 vdd a vss sky130_fd_pr__res_high_po_0p69 l=3.13
C0 a vss 1e-15
C1 vss a 2f
C2 b b 5f
C3 a b 0.5f
.ends
