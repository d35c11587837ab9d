* ==============================================================================
* bias.spice   Constant-gm reference with start-up and enable
* ==============================================================================
.subckt bias vdd vss en nbias

* enable inverter
XMie   enb   en    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic only
XMip   enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic only

* beta multiplier core
XM1    nbias nbias vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode, 10 uA/um like every tail
XM2    pgate nbias src   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one of four, K = 4
XM2b   pgate nbias src   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2c   pgate nbias src   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2d   pgate nbias src   vss   sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XRs    src   vss   vss   sky130_fd_pr__res_high_po w=1 l=14   $ sets 20 uA in the core
XM3    pgate pgate vdd   vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror diode, 20 uA
XM4    nbias pgate vdd   vdd   sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA into XM1

* nbias driver
* The tails hang several picofarads on nbias, so 300 uA more flows into a
* diode of the same density to charge them within the start-up budget.
XM5    nbias pgate vdd   vdd   sky130_fd_pr__pfet_01v8 w=120  l=0.5  ad=34.8 as=34.8 pd=240.6 ps=240.6  $ 15 times XM4
XM6    nbias nbias vss   vss   sky130_fd_pr__nfet_01v8 w=30   l=1    ad=8.7  as=8.7  pd=60.6 ps=60.6  $ 300 uA at 10 uA/um

* start-up
XMsp   st    nbias stp   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, about 1 uA
XMse   stp   enb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off while disabled
XMsn   st    nbias vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wins once nbias is up
XMsd   st    enb   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds start-up off
XMs    pgate st    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kicks the mirror on

* power-down
XMpg   pgate en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror off
XMpn   nbias enb   vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ every tail off
.ends bias
