* ==============================================================================
* pd_half.spice   Half of the symmetric CML XOR phase detector
* ==============================================================================
.subckt pd_half vdd vss nbias a_p a_n b_p b_n x y

* ------------------------------------------------------------------------------
* Sum and difference stages
* ------------------------------------------------------------------------------
* The sum pairs pull sum_p and sum_n apart when a and b agree and leave them
* equal otherwise. The difference pairs take b inverted and do the opposite.
XMs1  sum_n  a_p  s_sa  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 13 uA/um, switches on 0.2 V
XMs2  sum_p  a_n  s_sa  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 13 uA/um, switches on 0.2 V
XMs3  sum_n  b_p  s_sb  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 13 uA/um, switches on 0.2 V
XMs4  sum_p  b_n  s_sb  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 13 uA/um, switches on 0.2 V
XMd1  diff_n a_p  s_da  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 13 uA/um, switches on 0.2 V
XMd2  diff_p a_n  s_da  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 13 uA/um, switches on 0.2 V
XMd3  diff_p b_p  s_db  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 13 uA/um, switches on 0.2 V
XMd4  diff_n b_n  s_db  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 13 uA/um, switches on 0.2 V
XMt1  s_sa   nbias vss  vss  sky130_fd_pr__nfet_01v8 w=3.6 l=1    ad=1.04 as=1.04 pd=7.78  ps=7.78   $ 40 uA tail
XMt2  s_sb   nbias vss  vss  sky130_fd_pr__nfet_01v8 w=3.6 l=1    ad=1.04 as=1.04 pd=7.78  ps=7.78   $ 40 uA tail
XMt3  s_da   nbias vss  vss  sky130_fd_pr__nfet_01v8 w=3.6 l=1    ad=1.04 as=1.04 pd=7.78  ps=7.78   $ 40 uA tail
XMt4  s_db   nbias vss  vss  sky130_fd_pr__nfet_01v8 w=3.6 l=1    ad=1.04 as=1.04 pd=7.78  ps=7.78   $ 40 uA tail

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The shared resistor carries a constant 160 uA and drops the stage outputs
* so that the selector below stays saturated with x or y at vdd-0.65 V.
XRc   vdd  top     vss  sky130_fd_pr__res_high_po w=2 l=11.1   $ 2 kohm, drops 0.32 V
XRsp  top  sum_p   vss  sky130_fd_pr__res_high_po w=1 l=14.2   $ 5 kohm, 0.2 V step
XRsn  top  sum_n   vss  sky130_fd_pr__res_high_po w=1 l=14.2   $ 5 kohm, 0.2 V step
XRdp  top  diff_p  vss  sky130_fd_pr__res_high_po w=1 l=14.2   $ 5 kohm, 0.2 V step
XRdn  top  diff_n  vss  sky130_fd_pr__res_high_po w=1 l=14.2   $ 5 kohm, 0.2 V step

* ------------------------------------------------------------------------------
* Selector
* ------------------------------------------------------------------------------
* The common source follows the highest of the four nodes, so the tail goes
* to x when the difference is the larger and to y when the sum is.
XMo1  y    sum_p   s_o  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5  ad=0.36 as=0.36 pd=3.08 ps=3.08  $ weak inversion, long to stay far above R1
XMo2  y    sum_n   s_o  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5  ad=0.36 as=0.36 pd=3.08 ps=3.08  $ weak inversion, long to stay far above R1
XMo3  x    diff_p  s_o  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5  ad=0.36 as=0.36 pd=3.08 ps=3.08  $ weak inversion, long to stay far above R1
XMo4  x    diff_n  s_o  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5  ad=0.36 as=0.36 pd=3.08 ps=3.08  $ weak inversion, long to stay far above R1
XMto  s_o  nbias   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=1   ad=0.44 as=0.44 pd=3.58  ps=3.58   $ 15 uA switched, sets the crossover with R2
.ends pd_half
