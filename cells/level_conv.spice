* ==============================================================================
* level_conv.spice   Lock samples to CMOS with hold-off
* ==============================================================================
.subckt level_conv vdd vss nbias en q_p q_n f_p f_n lock_ind

* Enable inverter
XMenp    en_b      en        vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMenn    en_b      en        vss       vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Converters
* ------------------------------------------------------------------------------
* Each output is high for a good sample, so q_bad rises on q = 0 and
* f_bad on f = 1.
XMCQt    cq_tail   nbias     vss       vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  ; 40 uA at 10 uA/um
XMCQ1    cq_a      q_p       cq_tail   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; steers 40 uA in 0.3 V
XMCQ2    cq_b      q_n       cq_tail   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; matches XMCQ1
XMCQ3    cq_a      cq_a      vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; wide, keeps the pair drains up
XMCQ4    cq_b      cq_b      vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; matches XMCQ3
XMCQ5    q_good    cq_a      vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; sources 40 uA
XMCQ6    cq_c      cq_b      vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; matches XMCQ5
XMCQ7    cq_c      cq_c      vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; 40 uA
XMCQ8    q_good    cq_c      vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; sinks 40 uA
XMCQ9    q_good    en_b      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; parks the output in power-down
XMCQip   q_bad     q_good    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; drives the discharge gate
XMCQin   q_bad     q_good    vss       vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  ; matches XMCQip
CwCQ     q_good    vss 2f  ; wire estimate
CwCQb    q_bad     vss 3f  ; wire estimate

XMCFt    cf_tail   nbias     vss       vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  ; 40 uA at 10 uA/um
XMCF1    cf_a      f_n       cf_tail   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; steers 40 uA in 0.3 V
XMCF2    cf_b      f_p       cf_tail   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; matches XMCF1
XMCF3    cf_a      cf_a      vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; wide, keeps the pair drains up
XMCF4    cf_b      cf_b      vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; matches XMCF3
XMCF5    f_good    cf_a      vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; sources 40 uA
XMCF6    cf_c      cf_b      vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; matches XMCF5
XMCF7    cf_c      cf_c      vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; 40 uA
XMCF8    f_good    cf_c      vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; sinks 40 uA
XMCF9    f_good    en_b      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; parks the output in power-down
XMCFip   f_bad     f_good    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; drives the discharge gate
XMCFin   f_bad     f_good    vss       vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  ; matches XMCFip
CwCF     f_good    vss 2f  ; wire estimate
CwCFb    f_bad     vss 3f  ; wire estimate

* ------------------------------------------------------------------------------
* Hold-off
* ------------------------------------------------------------------------------
* A bad sample empties the capacitor at once and a poly resistor from vdd
* refills it. The output inverter is skewed to trip near vdd less a PMOS
* threshold, which falls earlier on the RC curve at the slow corner and later
* at the fast one, so it offsets the corner spread of R times C.
XMh1     refill    en_b      vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; off in power-down, so XRh draws nothing
XRh      refill    hold      vss  sky130_fd_pr__res_high_po w=0.35 l=72   ; 75 kohm, 15 to 17 ns with 150 fF
XCh      hold      vss       sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  ; 150 fF
XMh4     hold      q_bad     vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; empties 150 fF in 0.3 ns
XMh5     hold      f_bad     vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; matches h4
XMh6     hold      en_b      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds it empty in power-down
Cwh      hold      vss       3f  ; wire estimate

* Output
XMo1     hold_b    hold      vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; strong, holds hold_b high until near vdd-|Vtp|
XMo2     hold_b    hold      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; weak, a few uA of crowbar on the ramp
XMo3     lock_mid  hold_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; NOR with en
XMo4     lock_ind  en_b      lock_mid  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; series with o3
XMo5     lock_ind  hold_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; NOR pull-down
XMo6     lock_ind  en_b      vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; holds lock_ind low in power-down
Cwo      lock_ind  vss       5f  ; wire estimate

.ends
