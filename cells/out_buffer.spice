* ==============================================================================
* out_buffer.spice   CML clock buffer for 100 fF loads
* ==============================================================================
.subckt out_buffer vdd vss nbias in_p in_n out_p out_n

XRp    vdd      out_p    vss     sky130_fd_pr__res_high_po w=1.41 l=1.84  $ 700 ohm, 70 ps into 100 fF
XRn    vdd      out_n    vss     sky130_fd_pr__res_high_po w=1.41 l=1.84  $ 700 ohm, 70 ps into 100 fF
XMa    out_n    in_p     tail    vss  sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ switches fully on 0.2 V
XMb    out_p    in_n     tail    vss  sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ switches fully on 0.2 V
XMt    tail     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=60 l=1    ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 600 uA
.ends out_buffer
