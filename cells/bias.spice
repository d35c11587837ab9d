* ==============================================================================
* bias.spice   Swing-regulated tail bias with constant-gm reference
* ==============================================================================
.subckt bias vdd vss en nbias

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMie   enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic
XMip   enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
XM1    ncore  ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode for the amplifier tails
XM2a   pgate  ncore  src    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one of four, K = 4
XM2b   pgate  ncore  src    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one of four
XM2c   pgate  ncore  src    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one of four
XM2d   pgate  ncore  src    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one of four
XRs    src    vss    vss    sky130_fd_pr__res_high_po w=1 l=30   $ 9 uA a branch at tt
XM3    pgate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 mirror
XM4    ncore  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 mirror

* core start-up
XMsp   st     ncore  stp    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26  $ pull-up, core up 4 ns after the ramp at ss_cold
XMse   stp    enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch
XMsn   st     ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wins once ncore is up
XMsd   st     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ switch
XMs    pgate  st     vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls pgate down once st is up

* ------------------------------------------------------------------------------
* Swing reference
* ------------------------------------------------------------------------------
* Five equal units put the tap at 0.6 of vdd. The switch is at the top, so
* the tap falls to vss when powered down and turns the amplifier pair off.
XMdsw  dtop   enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ l=0.5 leaks little at ff_hot, 1 kohm against 100 kohm
XRd1   dtop   d1     vss    sky130_fd_pr__res_high_po w=0.69 l=40  $ 18 uA at tt
XRd2   d1     tap    vss    sky130_fd_pr__res_high_po w=0.69 l=40  $ same unit
XRd3   tap    d3     vss    sky130_fd_pr__res_high_po w=0.69 l=40  $ same unit
XRd4   d3     d4     vss    sky130_fd_pr__res_high_po w=0.69 l=40  $ same unit
XRd5   d4     vss    vss    sky130_fd_pr__res_high_po w=0.69 l=40  $ same unit

* ------------------------------------------------------------------------------
* Replica of a ring load and tail
* ------------------------------------------------------------------------------
* Twelve ring load units carry a tenth of a ring stage's current and drop
* 0.4 of vdd, so ten of them drop the ring's swing, a third of vdd. Sensing
* below twelve units keeps the amplifier's inputs low enough for its pair to
* stay saturated at 1.62 V.
XRr1   vdd    rr1    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr2   rr1    rr2    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr3   rr2    rr3    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr4   rr3    rr4    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr5   rr4    rr5    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr6   rr5    rr6    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr7   rr6    rr7    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr8   rr7    rr8    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr9   rr8    rr9    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr10  rr9    rr10   vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr11  rr10   rr11   vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XRr12  rr11   rep    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13  $ ring load unit
XMc    rep    tap    rdrain vss  sky130_fd_pr__nfet_01v8 w=24   l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ low Vgs, rdrain 0.4 V at tt like a ring tail
XMr    rdrain nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=3    l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 30 uA, ring density

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* The resistor between the sources sets the transconductance, so the loop's
* crossover holds over the core's current spread.
XMaa   amp_d  rep    asrc_a vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low Vgs for headroom at 1.62 V
XMab   amp_out tap   asrc_b vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low Vgs for headroom at 1.62 V
XRdeg  asrc_a asrc_b vss    sky130_fd_pr__res_high_po w=0.69 l=120  $ sets the pair's transconductance
XMta   asrc_a ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 17 uA at tt
XMtb   asrc_b ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 17 uA at tt
XMla   amp_d  amp_d  vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide for low Vsg at ss_cold
XMlb   amp_out amp_d vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide for low Vsg at ss_cold
XCc    amp_cz vss    sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ dominant pole
XRz    amp_out amp_cz vss   sky130_fd_pr__res_high_po w=0.69 l=20  $ zero near the nbias pole

* amplifier kick
* While nbias is below the kick's trip point, the kick charges the amplifier
* output much faster than the amplifier can, so a start from vss does not
* wait for the amplifier to slew. It trips below the operating nbias.
XMkp   kn     enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up
XMks   kn     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ beats the pull-up near Vt
XMkd   kn     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ kick off while disabled
XMki   knb    kn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic
XMkj   knb    kn     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic
XMk    amp_out knb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58  $ strong enough at ss_cold, l=0.5 leaks little

* ------------------------------------------------------------------------------
* nbias driver
* ------------------------------------------------------------------------------
XMx    pdrv   amp_out vss   vss  sky130_fd_pr__nfet_01v8 w=2.7  l=0.5  ad=0.78 as=0.78 pd=5.98 ps=5.98  $ 57 uA at tt, gate near 0.9 V
XMp1   pdrv   pdrv   vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ mirror diode
XMp2a  nbias  pdrv   vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ one of four, 1:4
XMp2b  nbias  pdrv   vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ one of four
XMp2c  nbias  pdrv   vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ one of four
XMp2d  nbias  pdrv   vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ one of four
XM6    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 220 uA at tt, low nbias impedance

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* The amplifier's output is discharged through the zero resistor, from the
* compensation capacitor. An output forced high while disabled then leaves
* the capacitor empty, and the loop starts from vss rather than slewing down.
XMpg   pgate  en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
XMpc   ncore  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
XMpa   amp_d  en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
XMpo   amp_cz enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
XMpp   pdrv   en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
XMpn   nbias  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ every tail off
.ends bias
