* ==============================================================================
* bias.spice   Swing-regulated tail bias with constant-gm reference
* ==============================================================================
.subckt bias vdd vss en nbias

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMie   enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMip   enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
XM1    ncore  ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode for the amplifier tails
XM2a   pgate  ncore  src    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one of four, K = 4
XM2b   pgate  ncore  src    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2c   pgate  ncore  src    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2d   pgate  ncore  src    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XRs    src    vss    vss    sky130_fd_pr__res_high_po w=1 l=30   $ 10 uA at tt
XM3    pgate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4    ncore  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58

* core start-up
XMsp   st     ncore  stp    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-up, off once ncore is up
XMse   stp    enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn   st     ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wins once ncore is up
XMsd   st     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs    pgate  st     vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Swing reference
* ------------------------------------------------------------------------------
* Five equal units put the tap at 0.6 of vdd. The switch is at the top, so
* the tap falls to vss when powered down and turns the amplifier pair off.
XMdsw  dtop   enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 0.5 kohm against 130 kohm
XRd1   dtop   d1     vss    sky130_fd_pr__res_high_po w=0.69 l=40
XRd2   d1     tap    vss    sky130_fd_pr__res_high_po w=0.69 l=40
XRd3   tap    d3     vss    sky130_fd_pr__res_high_po w=0.69 l=40
XRd4   d3     d4     vss    sky130_fd_pr__res_high_po w=0.69 l=40
XRd5   d4     vss    vss    sky130_fd_pr__res_high_po w=0.69 l=40

* ------------------------------------------------------------------------------
* Replica of a ring load and tail
* ------------------------------------------------------------------------------
* Twelve ring load units carry a tenth of a ring stage's current and drop
* 0.4 of vdd, so ten of them drop the ring's swing, a third of vdd. Sensing
* below twelve units keeps the amplifier's inputs low enough for its pair to
* stay saturated at 1.62 V. The cascode holds the replica tail's drain near a
* ring tail's and lets rep fall far below the tap when the tails run high.
XRr1   vdd    rr1    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr2   rr1    rr2    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr3   rr2    rr3    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr4   rr3    rr4    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr5   rr4    rr5    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr6   rr5    rr6    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr7   rr6    rr7    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr8   rr7    rr8    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr9   rr8    rr9    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr10  rr9    rr10   vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr11  rr10   rr11   vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XRr12  rr11   rep    vss    sky130_fd_pr__res_high_po w=0.69 l=3.13
XMc    rep    tap    rdrain vss  sky130_fd_pr__nfet_01v8 w=24   l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMr    rdrain nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=3    l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 30 uA, ring density

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* The resistor between the sources sets the transconductance, so the loop's
* crossover holds over the core's current spread.
XMaa   amp_d  rep    asrc_a vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMab   amp_out tap   asrc_b vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XRdeg  asrc_a asrc_b vss    sky130_fd_pr__res_high_po w=0.69 l=120
XMta   asrc_a ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtb   asrc_b ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMla   amp_d  amp_d  vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMlb   amp_out amp_d vdd    vdd  sky130_fd_pr__pfet_01v8 w=16   l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58
XCc    amp_cz vss    sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRz    amp_out amp_cz vss   sky130_fd_pr__res_high_po w=0.69 l=16

* Loop gain probe, 0 V, for the bias bench
Vloop  drv_g  amp_out 0

* amplifier kick
* While nbias sits below a threshold the kick charges the amplifier output
* far faster than the amplifier can, and stops before the loop's operating
* point, so a start from vss does not wait on the amplifier's slew.
XMkp   kn     enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up
XMks   kn     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ trips below the operating nbias
XMkd   kn     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMki   knb    kn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkj   knb    kn     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMk    amp_out knb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* nbias driver
* ------------------------------------------------------------------------------
XMx    pdrv   drv_g  vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1   pdrv   pdrv   vdd    vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.5  ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp2a  nbias  pdrv   vdd    vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.5  ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp2b  nbias  pdrv   vdd    vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.5  ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp2c  nbias  pdrv   vdd    vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.5  ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp2d  nbias  pdrv   vdd    vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.5  ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=30   l=1    ad=8.7  as=8.7  pd=60.58 ps=60.58  $ 300 uA at 10 uA/um

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
XMpg   pgate  en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpc   ncore  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa   amp_d  en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpo   amp_out enb   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp   pdrv   en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpn   nbias  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
