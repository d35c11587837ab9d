* ==============================================================================
* shaper.spice   Input clock shaper with VCO output replica
* ==============================================================================
.subckt shaper vdd vss nbias en clk_in coarse1 coarse0 ref_p ref_n

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* in_b carries the same resistor and capacitor as in_a, so the first pair
* switches at the input's own mean whatever its level.
XRv    vdd      in_bias  vss     sky130_fd_pr__res_high_po w=0.35 l=34.2  $ 35k, bias near vdd-0.7 V
XMv    in_bias  nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2  l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA
XCv    in_bias  vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ quiet bias
XCia   in_a     clk_in   sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 206 fF, 4 ns with 20k
XCib   in_b     vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matches in_a
XRia   in_bias  in_a     vss     sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20k
XRib   in_bias  in_b     vss     sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20k, matched
Cwa    in_a     vss      5f  $ wire estimate
Cwb    in_b     vss      5f  $ wire estimate

* ------------------------------------------------------------------------------
* Limiter
* ------------------------------------------------------------------------------
XR1c   vdd      top1     vss     sky130_fd_pr__res_high_po w=0.69 l=2.07  $ ring stage levels
XR1p   top1     lim_p    vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.6 V swing
XR1n   top1     lim_n    vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.6 V swing
XM1a   lim_n    in_a     src1    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ small, keeps the source node light
XM1b   lim_p    in_b     src1    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ small, keeps the source node light
XM1t   src1     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=30 l=1    ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 300 uA like a ring stage
XC1p   lim_p    vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ driver sees the ring edge rate
XC1n   lim_n    vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ driver sees the ring edge rate
Cw1p   lim_p    vss      5f  $ wire estimate
Cw1n   lim_n    vss      5f  $ wire estimate

* ------------------------------------------------------------------------------
* Driver replica
* ------------------------------------------------------------------------------
XR2d   vdd      dtop     vss     sky130_fd_pr__res_high_po w=0.69 l=4.19  $ as in vco_core
XR2q   dtop     drv_p    vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ as in vco_core
XR2r   dtop     drv_n    vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ as in vco_core
XM2e   drv_n    lim_p    dsrc    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as in vco_core
XM2g   drv_p    lim_n    dsrc    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as in vco_core
XM2v   dsrc     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=20 l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
Cd2p   drv_p    vss      3f  $ wire estimate
Cd2n   drv_n    vss      3f  $ wire estimate

* held driver, gives the static high and low levels
XR3d   vdd      htop     vss     sky130_fd_pr__res_high_po w=0.69 l=4.19  $ as in vco_core
XR3q   htop     hold_p   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ as in vco_core
XR3r   htop     hold_n   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ as in vco_core
XM3e   hold_n   vdd      hsrc    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as in vco_core
XM3g   hold_p   vss      hsrc    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as in vco_core
XM3v   hsrc     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=20 l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core

* ------------------------------------------------------------------------------
* Output replica
* ------------------------------------------------------------------------------
* One pair switches and two are held opposite, so each common-gate device
* carries I to 2I as in the VCO.
XM4x   sum_x    drv_p    st4     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
XM4y   sum_y    drv_n    st4     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
XM4u   st4      nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=25 l=1    ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 250 uA
XM5x   sum_x    hold_p   st5     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ held to x
XM5y   sum_y    hold_n   st5     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ held to x
XM5u   st5      nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=25 l=1    ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 250 uA
XM6x   sum_x    hold_n   st6     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ held to y
XM6y   sum_y    hold_p   st6     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ held to y
XM6u   st6      nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=25 l=1    ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 250 uA

XRb    vdd      cg_bias  vss     sky130_fd_pr__res_high_po w=0.35 l=10.34  $ 11k, gate bias at vdd-0.45 V
XMb    cg_bias  nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA
XRgx   cg_bias  cg_x     vss     sky130_fd_pr__res_high_po w=0.35 l=4.06  $ as in vco_core
XRgy   cg_bias  cg_y     vss     sky130_fd_pr__res_high_po w=0.35 l=4.06  $ as in vco_core
XMgx   ref_n    cg_x     sum_x   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
XMgy   ref_p    cg_y     sum_y   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
XRop   vdd      ref_p    vss     sky130_fd_pr__res_high_po w=1.41 l=4.0  $ as in vco_core
XRon   vdd      ref_n    vss     sky130_fd_pr__res_high_po w=1.41 l=4.0  $ as in vco_core
Cwx    sum_x    vss      5f  $ wire estimate
Cwy    sum_y    vss      5f  $ wire estimate
Cwop   ref_p    vss      5f  $ wire estimate
Cwon   ref_n    vss      5f  $ wire estimate
.ends shaper
