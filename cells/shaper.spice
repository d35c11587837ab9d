* ==============================================================================
* shaper.spice   Input clock shaper with duty loop and VCO slice
* ==============================================================================
.subckt shaper vdd vss nbias en clk_in coarse1 coarse0 ref_p ref_n

* ------------------------------------------------------------------------------
* Input bias
* ------------------------------------------------------------------------------
* The divider stays on while en is low, so that a running clock cannot pump
* the coupled gate outside the rails.
XRdt   vdd      vbi      vss     sky130_fd_pr__res_high_po w=0.35 l=1704.3  $ 1.70M, divider top
XRdb   vbi      vss      vss     sky130_fd_pr__res_high_po w=0.35 l=2727.3  $ 2.72M, vbi = 0.615 vdd, 0.4 uA
XCvb   vbi      vss      sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, holds vbi against the coupled ripple
Cwvb   vbi      vss      5f  $ wire estimate

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* in_b carries the same capacitance as in_a, so that the first pair's
* gate-drain kicks land equally on both gates and give no duty offset.
XCc    clk_in   in_a     sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ 150 fF coupling
XCa    in_a     vss      sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6  $ 280 fF, attenuation near 0.36 with the gate
XRia   vbi      in_a     vss     sky130_fd_pr__res_high_po w=0.35 l=13.08  $ 14k, 4.7 ns coupling
XRib   vbi      in_b     vss     sky130_fd_pr__res_high_po w=0.35 l=13.08  $ 14k, matches XRia
XCib   in_b     vss      sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ matches XCc
XCib2  in_b     vss      sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6  $ matches XCa
Cwa    in_a     vss      5f  $ wire estimate
Cwb    in_b     vss      5f  $ wire estimate
Cwci   clk_in   vss      10f  $ wire estimate

* ------------------------------------------------------------------------------
* Limiting stage 1
* ------------------------------------------------------------------------------
* The running clock kicks the outputs about 70 mV through the pair's
* gate-drain capacitance. The header cuts the load from vdd while en is low,
* and the bleeds hold the outputs 0.18 V below vdd while the tails are still
* off at wake, so that no terminal passes vdd.
XMei   en_b     en       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XMej   en_b     en       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XMh1   toph     en_b     vdd     vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 0.1 kohm, 20 mV at 200 uA
XR1c   toph     top1     vss     sky130_fd_pr__res_high_po w=0.69 l=1.0  $ 1k, 0.2 V drop like a ring stage
XR1p   top1     lim1_p   vss     sky130_fd_pr__res_high_po w=0.69 l=5.24  $ 3k, 0.6 V swing
XR1n   top1     lim1_n   vss     sky130_fd_pr__res_high_po w=0.69 l=5.24  $ 3k, 0.6 V swing
XRb1p  lim1_p   vss      vss     sky130_fd_pr__res_high_po w=0.35 l=39.15  $ 40k bleed
XRb1n  lim1_n   vss      vss     sky130_fd_pr__res_high_po w=0.35 l=39.15  $ 40k bleed
XM1a   lim1_n   in_a     src1    vss  sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ low overdrive, tail keeps headroom at 1.0 V
XM1b   lim1_p   in_b     src1    vss  sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ matches XM1a
XM1t   src1     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=20 l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 200 uA
Cw1p   lim1_p   vss      5f  $ wire estimate
Cw1n   lim1_n   vss      5f  $ wire estimate

* ------------------------------------------------------------------------------
* Limiting stage 2
* ------------------------------------------------------------------------------
XR2c   vdd      top2     vss     sky130_fd_pr__res_high_po w=0.69 l=2.07  $ ring stage levels
XR2p   top2     lim2_p   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.6 V swing
XR2n   top2     lim2_n   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.6 V swing
XM2a   lim2_n   lim1_p   src2    vss  sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ ring input pair
XM2b   lim2_p   lim1_n   src2    vss  sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ ring input pair
XM2t   src2     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=24 l=1    ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 240 uA, with the trim tail 300 uA like a ring stage
XC2p   lim2_p   vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ slows the driver's input towards the ring's
XC2n   lim2_n   vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ slows the driver's input towards the ring's

* duty trim
* The trim pair steers part of the stage's current between its loads. Here
* the edges are set by the stage's current and load, not by the input, so
* the duty loop's gain is the same for a 0.6 V and a rail-to-rail input.
XMta   lim2_p   trim     tsrc    vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ short for gm
XMtb   lim2_n   vbi      tsrc    vss  sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ no trim at trim = vbi, the preset
XMtt   tsrc     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=6  l=1    ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 60 uA
Cwts   tsrc     vss      2f  $ wire estimate
Cw2p   lim2_p   vss      5f  $ wire estimate
Cw2n   lim2_n   vss      5f  $ wire estimate

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
XR3d   vdd      dtop     vss     sky130_fd_pr__res_high_po w=0.69 l=4.19  $ as in vco_core
XR3q   dtop     drv_p    vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ as in vco_core
XR3r   dtop     drv_n    vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ as in vco_core
XM3e   drv_n    lim2_p   dsrc    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as in vco_core
XM3g   drv_p    lim2_n   dsrc    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as in vco_core
XM3v   dsrc     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=20 l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
Cd3p   drv_p    vss      3f  $ wire estimate
Cd3n   drv_n    vss      3f  $ wire estimate

* held driver for the static steering levels
XR4d   vdd      htop     vss     sky130_fd_pr__res_high_po w=0.69 l=4.19  $ as in vco_core
XR4q   htop     hold_p   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ as in vco_core
XR4r   htop     hold_n   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ as in vco_core
XM4e   hold_n   vdd      hsrc    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as in vco_core
XM4g   hold_p   vss      hsrc    vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as in vco_core
XM4v   hsrc     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=20 l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
Cd4p   hold_p   vss      3f  $ wire estimate
Cd4n   hold_n   vss      3f  $ wire estimate

* ------------------------------------------------------------------------------
* Edge combining
* ------------------------------------------------------------------------------
* One pair switches and two are held opposite, so each common-gate device
* carries I to 2I as in the VCO. The switched tail is 0.86 of the VCO's,
* because the VCO's pairs, driven from the slow ring edges, never steer
* fully and its output swing is 0.86 of full.
XM5x   sum_x    drv_p    st5     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
XM5y   sum_y    drv_n    st5     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
XM5u   st5      nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=21.5 l=1  ad=6.235 as=6.235 pd=43.58 ps=43.58  $ 215 uA, swing as the VCO's
XM6x   sum_x    hold_p   st6     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ held to x
XM6y   sum_y    hold_n   st6     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ held to x
XM6u   st6      nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=25 l=1    ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 250 uA
XM7x   sum_x    hold_n   st7     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ held to y
XM7y   sum_y    hold_p   st7     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ held to y
XM7u   st7      nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=25 l=1    ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 250 uA

XRb    vdd      cg_bias  vss     sky130_fd_pr__res_high_po w=0.35 l=10.34  $ as in vco_core
XMb    cg_bias  nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as in vco_core
XRgx   cg_bias  cg_x     vss     sky130_fd_pr__res_high_po w=0.35 l=4.06  $ as in vco_core
XRgy   cg_bias  cg_y     vss     sky130_fd_pr__res_high_po w=0.35 l=4.06  $ as in vco_core
XMgx   ref_n    cg_x     sum_x   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
XMgy   ref_p    cg_y     sum_y   vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as in vco_core
XRop   vdd      ref_p    vss     sky130_fd_pr__res_high_po w=5.73 l=19.88  $ as in vco_core
XRon   vdd      ref_n    vss     sky130_fd_pr__res_high_po w=5.73 l=19.88  $ as in vco_core
Cwx    sum_x    vss      5f  $ wire estimate
Cwy    sum_y    vss      5f  $ wire estimate
Cwop   ref_p    vss      5f  $ wire estimate
Cwon   ref_n    vss      5f  $ wire estimate

* ------------------------------------------------------------------------------
* Duty sense
* ------------------------------------------------------------------------------
* ref rises and falls with different shapes, so its mean is not its duty.
* A pair switches its whole tail on the crossings of ref, and its loads
* average the steered current over 10 ns. The offset of this pair and of
* its loads is not trimmed by the loop and sets the shaped duty under
* mismatch (1.7 mV/ps at the crossings of ref), so both are large.
XMsa   sns_n    ref_p    ssrc    vss  sky130_fd_pr__nfet_01v8 w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 um2, low current density for a short steering range
XMsb   sns_p    ref_n    ssrc    vss  sky130_fd_pr__nfet_01v8 w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XMsa
XMst   ssrc     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2  l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA
XRsp   vdd      sns_p    vss     sky130_fd_pr__res_high_po w=1 l=189.3  $ 62k, 25 mV per 1 % of duty, level vdd-0.62 V, 189 um2
XRsn   vdd      sns_n    vss     sky130_fd_pr__res_high_po w=1 l=189.3  $ matches XRsp
XCsp   sns_p    vss      sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9  $ 160 fF, 10 ns
XCsn   sns_n    vss      sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9  $ 160 fF, 10 ns
Cwsp   sns_p    vss      3f  $ wire estimate
Cwsn   sns_n    vss      3f  $ wire estimate

* ------------------------------------------------------------------------------
* Duty loop
* ------------------------------------------------------------------------------
* The amplifier integrates sns_p-sns_n onto trim. While en is low, trim is
* held at vbi so that the loop wakes with no trim. trim sits about 0.5 V
* above dm. XRls lifts the mirror's input drain above dm, so that the
* mirror's two drains sit closer and the systematic offset is smaller.
XMda   dm       sns_p    dt      vss  sky130_fd_pr__nfet_01v8 w=4  l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for gain
XMdb   trim     sns_n    dt      vss  sky130_fd_pr__nfet_01v8 w=4  l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMda
XMdt   dt       nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA
XMdm   dmd      dm       vdd     vdd  sky130_fd_pr__pfet_01v8 w=32 l=1    ad=9.28 as=9.28 pd=64.58 ps=64.58  $ wide for low Vsg at 1.62 V
XRls   dmd      dm       vss     sky130_fd_pr__res_high_po w=0.35 l=38.8  $ 40k, 0.8 V at 20 uA
XMdo   trim     dm       vdd     vdd  sky130_fd_pr__pfet_01v8 w=32 l=1    ad=9.28 as=9.28 pd=64.58 ps=64.58  $ matches XMdm
XRz    trim     zmid     vss     sky130_fd_pr__res_high_po w=0.35 l=15.2  $ 16k, zero on the 10 ns sense pole
XCint  zmid     vss      sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3  $ 0.6 pF, crossover near 40 MHz at tt
XMps   trim     en       vbi     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ presets trim while en is low
Cwtr   trim     vss      3f  $ wire estimate
.ends shaper
