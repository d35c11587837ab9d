* ==============================================================================
* vco_core.spice   Edge-combining three-stage CML ring VCO
* ==============================================================================
.subckt vco_core vdd vss nbias en vc_p vc_n coarse1 coarse0 out_p out_n

* ------------------------------------------------------------------------------
* Fine control
* ------------------------------------------------------------------------------
* The control pair is degenerated so that +/-0.5 V steers its current almost
* linearly. Its branch currents set the fast and slow tail gates of every
* stage. Every gate on this path is small and carries 40 uA, because its
* poles sit inside the loop.
XMca   ctl_a    vc_p     ctl_sa  vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low Vgs, saturated at ss_cold
XMcb   ctl_b    vc_n     ctl_sb  vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low Vgs, saturated at ss_cold
XRdeg  ctl_sa   ctl_sb   vss     sky130_fd_pr__res_high_po w=0.35 l=20.6  $ 21k, near linear over +/-0.5 V
XMta   ctl_sa   nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA
XMtb   ctl_sb   nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA
XMpa   ctl_a    ctl_a    vdd     vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.2  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ small gate for a fast mirror
XMpb   ctl_b    ctl_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.2  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ small gate for a fast mirror
XMpf   g_fast   ctl_a    vdd     vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.2  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 1:1 copy
XMps   g_slow   ctl_b    vdd     vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.2  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 1:1 copy
XMdf   g_fast   g_fast   vss     vss  sky130_fd_pr__nfet_01v8 w=1.2   l=0.3  ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 40 uA at centre
XMds   g_slow   g_slow   vss     vss  sky130_fd_pr__nfet_01v8 w=1.2   l=0.3  ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 40 uA at centre

* ------------------------------------------------------------------------------
* Coarse code
* ------------------------------------------------------------------------------
* Thermometer decode. Segment 1 is in at code 0, segment 2 at codes 0
* and 1, segment 3 at codes 0 to 2.
XMd1a  sel1     coarse1  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XMd1b  sel1     coarse0  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XMd1c  nor_m    coarse1  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XMd1d  sel1     coarse0  nor_m   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XMd2a  sel2     coarse1  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XMd2b  sel2     coarse1  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XMd3a  nand_m   coarse1  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XMd3b  sel3     coarse0  nand_m  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XMd3c  sel3     coarse1  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic
XMd3d  sel3     coarse0  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic

* ------------------------------------------------------------------------------
* Start kick
* ------------------------------------------------------------------------------
* sense is held high while off and falls once nbias carries current, so the
* kick lands on ring1_p when the tails are up, however late nbias settles.
XMkr   sense    en       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ held high while off
XMkp   sense    vss      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, under a fifth of XMks at ss_cold
XMks   sense    nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA beats the pull-up
XMkn   kick     sense    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic
XMkq   kick     sense    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic

* ------------------------------------------------------------------------------
* Ring stage 1
* ------------------------------------------------------------------------------
XR1c   vdd      top1     vss     sky130_fd_pr__res_high_po w=0.69 l=2.07  $ drops 0.45 V at 300 uA
XR1p   top1     ring1_p  vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.6 V swing
XR1n   top1     ring1_n  vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.6 V swing
XM1a   ring1_p  ring3_p  src1    vss  sky130_fd_pr__nfet_01v8 w=15    l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ input pair
XM1b   ring1_n  ring3_n  src1    vss  sky130_fd_pr__nfet_01v8 w=15    l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ input pair
XM1c   ring1_n  ring1_p  cc1     vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ latch, slows the stage
XM1d   ring1_p  ring1_n  cc1     vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ latch, slows the stage
XM1t   src1     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=15    l=1    ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 150 uA fixed, keeps the latch from winning
XM1f   src1     g_fast   vss     vss  sky130_fd_pr__nfet_01v8 w=2.25  l=0.3  ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ 75 uA at centre, short for a fast mirror
XM1s   cc1      g_slow   vss     vss  sky130_fd_pr__nfet_01v8 w=2.25  l=0.3  ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ 75 uA at centre, short for a fast mirror
XC1p   ring1_p  vss      sky130_fd_pr__cap_mim_m3_1 w=6.87 l=6.87  $ sets code 3 at 1.2 GHz at ss_cold
XC1p1  ring1_p  bot1p1   sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58  $ code 0, sets 1.2 GHz at ff_hot
XS1p1  bot1p1   sel1     vss     vss  sky130_fd_pr__nfet_01v8 w=6     l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58  $ long channel, leaks little
XC1p2  ring1_p  bot1p2   sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24  $ codes 0 and 1, sets 1.2 GHz at tt
XS1p2  bot1p2   sel2     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XC1p3  ring1_p  bot1p3   sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09  $ codes 0 to 2, even steps
XS1p3  bot1p3   sel3     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XK1p   ring1_p  kick     sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ kick
XC1n   ring1_n  vss      sky130_fd_pr__cap_mim_m3_1 w=6.87 l=6.87  $ sets code 3 at 1.2 GHz at ss_cold
XC1n1  ring1_n  bot1n1   sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58  $ code 0, sets 1.2 GHz at ff_hot
XS1n1  bot1n1   sel1     vss     vss  sky130_fd_pr__nfet_01v8 w=6     l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58  $ long channel, leaks little
XC1n2  ring1_n  bot1n2   sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24  $ codes 0 and 1, sets 1.2 GHz at tt
XS1n2  bot1n2   sel2     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XC1n3  ring1_n  bot1n3   sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09  $ codes 0 to 2, even steps
XS1n3  bot1n3   sel3     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XK1n   ring1_n  vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ kick dummy

* ------------------------------------------------------------------------------
* Ring stage 2
* ------------------------------------------------------------------------------
XR2c   vdd      top2     vss     sky130_fd_pr__res_high_po w=0.69 l=2.07  $ drops 0.45 V at 300 uA
XR2p   top2     ring2_p  vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.6 V swing
XR2n   top2     ring2_n  vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.6 V swing
XM2a   ring2_p  ring1_p  src2    vss  sky130_fd_pr__nfet_01v8 w=15    l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ input pair
XM2b   ring2_n  ring1_n  src2    vss  sky130_fd_pr__nfet_01v8 w=15    l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ input pair
XM2c   ring2_n  ring2_p  cc2     vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ latch, slows the stage
XM2d   ring2_p  ring2_n  cc2     vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ latch, slows the stage
XM2t   src2     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=15    l=1    ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 150 uA fixed, keeps the latch from winning
XM2f   src2     g_fast   vss     vss  sky130_fd_pr__nfet_01v8 w=2.25  l=0.3  ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ 75 uA at centre, short for a fast mirror
XM2s   cc2      g_slow   vss     vss  sky130_fd_pr__nfet_01v8 w=2.25  l=0.3  ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ 75 uA at centre, short for a fast mirror
XC2p   ring2_p  vss      sky130_fd_pr__cap_mim_m3_1 w=6.87 l=6.87  $ sets code 3 at 1.2 GHz at ss_cold
XC2p1  ring2_p  bot2p1   sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58  $ code 0, sets 1.2 GHz at ff_hot
XS2p1  bot2p1   sel1     vss     vss  sky130_fd_pr__nfet_01v8 w=6     l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58  $ long channel, leaks little
XC2p2  ring2_p  bot2p2   sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24  $ codes 0 and 1, sets 1.2 GHz at tt
XS2p2  bot2p2   sel2     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XC2p3  ring2_p  bot2p3   sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09  $ codes 0 to 2, even steps
XS2p3  bot2p3   sel3     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XK2p   ring2_p  vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ kick dummy
XC2n   ring2_n  vss      sky130_fd_pr__cap_mim_m3_1 w=6.87 l=6.87  $ sets code 3 at 1.2 GHz at ss_cold
XC2n1  ring2_n  bot2n1   sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58  $ code 0, sets 1.2 GHz at ff_hot
XS2n1  bot2n1   sel1     vss     vss  sky130_fd_pr__nfet_01v8 w=6     l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58  $ long channel, leaks little
XC2n2  ring2_n  bot2n2   sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24  $ codes 0 and 1, sets 1.2 GHz at tt
XS2n2  bot2n2   sel2     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XC2n3  ring2_n  bot2n3   sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09  $ codes 0 to 2, even steps
XS2n3  bot2n3   sel3     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XK2n   ring2_n  vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ kick dummy

* ------------------------------------------------------------------------------
* Ring stage 3
* ------------------------------------------------------------------------------
XR3c   vdd      top3     vss     sky130_fd_pr__res_high_po w=0.69 l=2.07  $ drops 0.45 V at 300 uA
XR3p   top3     ring3_p  vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.6 V swing
XR3n   top3     ring3_n  vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.6 V swing
XM3a   ring3_p  ring2_p  src3    vss  sky130_fd_pr__nfet_01v8 w=15    l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ input pair
XM3b   ring3_n  ring2_n  src3    vss  sky130_fd_pr__nfet_01v8 w=15    l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ input pair
XM3c   ring3_n  ring3_p  cc3     vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ latch, slows the stage
XM3d   ring3_p  ring3_n  cc3     vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ latch, slows the stage
XM3t   src3     nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=15    l=1    ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 150 uA fixed, keeps the latch from winning
XM3f   src3     g_fast   vss     vss  sky130_fd_pr__nfet_01v8 w=2.25  l=0.3  ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ 75 uA at centre, short for a fast mirror
XM3s   cc3      g_slow   vss     vss  sky130_fd_pr__nfet_01v8 w=2.25  l=0.3  ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ 75 uA at centre, short for a fast mirror
XC3p   ring3_p  vss      sky130_fd_pr__cap_mim_m3_1 w=6.87 l=6.87  $ sets code 3 at 1.2 GHz at ss_cold
XC3p1  ring3_p  bot3p1   sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58  $ code 0, sets 1.2 GHz at ff_hot
XS3p1  bot3p1   sel1     vss     vss  sky130_fd_pr__nfet_01v8 w=6     l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58  $ long channel, leaks little
XC3p2  ring3_p  bot3p2   sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24  $ codes 0 and 1, sets 1.2 GHz at tt
XS3p2  bot3p2   sel2     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XC3p3  ring3_p  bot3p3   sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09  $ codes 0 to 2, even steps
XS3p3  bot3p3   sel3     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XK3p   ring3_p  vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ kick dummy
XC3n   ring3_n  vss      sky130_fd_pr__cap_mim_m3_1 w=6.87 l=6.87  $ sets code 3 at 1.2 GHz at ss_cold
XC3n1  ring3_n  bot3n1   sky130_fd_pr__cap_mim_m3_1 w=5.58 l=5.58  $ code 0, sets 1.2 GHz at ff_hot
XS3n1  bot3n1   sel1     vss     vss  sky130_fd_pr__nfet_01v8 w=6     l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58  $ long channel, leaks little
XC3n2  ring3_n  bot3n2   sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24  $ codes 0 and 1, sets 1.2 GHz at tt
XS3n2  bot3n2   sel2     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XC3n3  ring3_n  bot3n3   sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09  $ codes 0 to 2, even steps
XS3n3  bot3n3   sel3     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58  $ long channel, leaks little
XK3n   ring3_n  vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ kick dummy

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
* Each ring output is amplified before its steering pair, so the pairs
* commutate in a fraction of a stage delay and the summed output reaches
* nearly full swing.
XR1d   vdd      dtop1    vss     sky130_fd_pr__res_high_po w=0.69 l=4.19  $ drops 0.5 V at 200 uA
XR1q   dtop1    drv1_p   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.4 V swing
XR1r   dtop1    drv1_n   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.4 V swing
XM1e   drv1_n   ring1_p  dsrc1   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gain about 2
XM1g   drv1_p   ring1_n  dsrc1   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gain about 2
XM1v   dsrc1    nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=20    l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 200 uA
XR2d   vdd      dtop2    vss     sky130_fd_pr__res_high_po w=0.69 l=4.19  $ drops 0.5 V at 200 uA
XR2q   dtop2    drv2_p   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.4 V swing
XR2r   dtop2    drv2_n   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.4 V swing
XM2e   drv2_n   ring2_p  dsrc2   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gain about 2
XM2g   drv2_p   ring2_n  dsrc2   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gain about 2
XM2v   dsrc2    nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=20    l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 200 uA
XR3d   vdd      dtop3    vss     sky130_fd_pr__res_high_po w=0.69 l=4.19  $ drops 0.5 V at 200 uA
XR3q   dtop3    drv3_p   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.4 V swing
XR3r   dtop3    drv3_n   vss     sky130_fd_pr__res_high_po w=0.69 l=3.13  $ 2k, 0.4 V swing
XM3e   drv3_n   ring3_p  dsrc3   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gain about 2
XM3g   drv3_p   ring3_n  dsrc3   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gain about 2
XM3v   dsrc3    nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=20    l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 200 uA

* ------------------------------------------------------------------------------
* Edge combining
* ------------------------------------------------------------------------------
XM1x   sum_x    drv1_p   st1     vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ steering pair
XM1y   sum_y    drv1_n   st1     vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ steering pair
XM1u   st1      nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=25    l=1    ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 250 uA
XM2x   sum_x    drv2_p   st2     vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ steering pair
XM2y   sum_y    drv2_n   st2     vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ steering pair
XM2u   st2      nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=25    l=1    ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 250 uA
XM3x   sum_x    drv3_p   st3     vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ steering pair
XM3y   sum_y    drv3_n   st3     vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ steering pair
XM3u   st3      nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=25    l=1    ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 250 uA

* common-gate bias, collapses with nbias
XRb    vdd      cg_bias  vss     sky130_fd_pr__res_high_po w=0.35 l=10.34  $ 11k, gate bias at vdd-0.45 V
XMb    cg_bias  nbias    vss     vss  sky130_fd_pr__nfet_01v8 w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 uA
XRgx   cg_bias  cg_x     vss     sky130_fd_pr__res_high_po w=0.35 l=4.06  $ 5k, inductive source
XRgy   cg_bias  cg_y     vss     sky130_fd_pr__res_high_po w=0.35 l=4.06  $ 5k, inductive source
XMgx   out_p    cg_x     sum_x   vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ carries 250 to 500 uA
XMgy   out_n    cg_y     sum_y   vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ carries 250 to 500 uA
* The output crosses zero at about 1.3 mV/ps, so a mismatch of the two
* loads moves its rising and falling edges apart and sets the output duty.
* Each load is drawn at 114 um2 to keep that offset small.
XRop   vdd      out_p    vss     sky130_fd_pr__res_high_po w=5.73 l=19.88  $ 1.2k, I*R = 0.3 V, 114 um2
XRon   vdd      out_n    vss     sky130_fd_pr__res_high_po w=5.73 l=19.88  $ 1.2k, I*R = 0.3 V, 114 um2

.ends vco_core
