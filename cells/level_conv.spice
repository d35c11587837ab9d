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
XMCQip   q_bad     q_good    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; buffers q_good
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
XMCFip   f_bad     f_good    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; buffers f_good
XMCFin   f_bad     f_good    vss       vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  ; matches XMCFip
CwCF     f_good    vss 2f  ; wire estimate
CwCFb    f_bad     vss 3f  ; wire estimate

* ------------------------------------------------------------------------------
* Hold-off
* ------------------------------------------------------------------------------
* A bad sample fills the capacitor to vdd at once and a poly resistor empties
* it towards vss. The comparator trips when it falls to 0.6 of vdd, taken from
* a poly divider, so the delay is R times C times ln(1/0.6) whatever vdd and
* the thresholds. The capacitor is the gate of an NMOS, which stays in strong
* inversion above the trip and does not follow the MIM corner, so the poly
* corner is the one large term left.
XMqr     q_pull_b  q_bad     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; drives the 8 um fill gate
XMqs     q_pull_b  q_bad     vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; matches XMqr
XMfr     f_pull_b  f_bad     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; drives the 8 um fill gate
XMfs     f_pull_b  f_bad     vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; matches XMfr
XMh4     hold      q_pull_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58 ; fills 143 fF well inside one bad sample
XMh5     hold      f_pull_b  vdd       vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58 ; matches XMh4
XMh6     hold      en        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; holds it full in power-down
XCh      vss       hold      vss       vss  sky130_fd_pr__nfet_01v8 w=6    l=3    ad=1.74   as=1.74   pd=12.58 ps=12.58 ; 143 fF of gate, inverted down to the trip
XRh      hold      drain     vss  sky130_fd_pr__res_high_po w=0.35 l=155  ; 155 kohm, centres the hold-off on 16 ns at tt
XMh1     drain     en        vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; off in power-down, so XRh draws nothing
Cwh      hold      vss       5f  ; wire estimate

* Trip level
XMd0     div_top   en_b      vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; l=0.5 leaks little at ff_hot
XRd1     div_top   div1      vss  sky130_fd_pr__res_high_po w=0.35 l=80   ; 80 kohm unit, 4.5 uA at tt
XRd2     div1      trip      vss  sky130_fd_pr__res_high_po w=0.35 l=80   ; same unit
XRd3     trip      div3      vss  sky130_fd_pr__res_high_po w=0.35 l=80   ; same unit
XRd4     div3      div4      vss  sky130_fd_pr__res_high_po w=0.35 l=80   ; same unit
XRd5     div4      vss       vss  sky130_fd_pr__res_high_po w=0.35 l=80   ; same unit
Cwd      trip      vss       2f  ; wire estimate

* Comparator
* done rises when hold falls below trip. The NMOS pair keeps 0.3 V across its
* tail with 0.6 of 1.62 V at the gates. The trip side is twice as wide, which
* raises the trip by a near-fixed 50 mV, a larger part of a low vdd, and so
* shortens the slow, low-supply crossings most. A bad sample also pulls done
* down directly, so lock_ind falls without waiting for the comparator.
XMkt     k_tail    nbias     vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; 10 uA at 10 uA/um
XMk1     k_a       trip      k_tail    vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  ; twice XMk2, raises the trip about 50 mV
XMk2     k_b       hold      k_tail    vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  ; l=0.5 for matching
XMk3     k_a       k_a       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; diode load
XMk4     k_b       k_b       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; matches XMk3
XMk5     done      k_a       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; sources 10 uA
XMk6     k_c       k_b       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; matches XMk5
XMk7     k_c       k_c       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; 10 uA
XMk8     done      k_c       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; sinks 10 uA
XMk9     done      en_b      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; parks the output in power-down
XMkq     done      q_bad     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; drops lock_ind before the comparator turns
XMkf     done      f_bad     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; matches XMkq
Cwk      done      vss       2f  ; wire estimate

* Output
XMo1     done_b    done      vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; squares done
XMo2     done_b    done      vss       vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  ; matches XMo1
XMo3     lock_mid  done_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; NOR with en
XMo4     lock_ind  en_b      lock_mid  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; series with o3
XMo5     lock_ind  done_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; NOR pull-down
XMo6     lock_ind  en_b      vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; holds lock_ind low in power-down
Cwo      lock_ind  vss       5f  ; wire estimate

.ends
