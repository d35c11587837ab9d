* schematic of the three-finger case
.subckt pair vdd vss a b tail
XMpair a    g    tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15  $ three fingers
XMside b    g    tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3  ; one finger
XMtie  tail tail tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends
