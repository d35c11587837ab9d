* ==============================================================================
* xor_pd.spice   Phase detector halves with lead-lag filter
* ==============================================================================
.subckt xor_pd vdd vss nbias ref_p ref_n vco_p vco_n pd_p pd_n

* ------------------------------------------------------------------------------
* Detector halves
* ------------------------------------------------------------------------------
* The inputs are interchanged in the second half, so both clocks see the same
* load and the same path. The exclusive-OR current goes to pd_n, so that
* v(pd_p)-v(pd_n) rises as the VCO falls behind quadrature.
Xhalf1 vdd vss nbias ref_p ref_n vco_p vco_n pd_n pd_p pd_half
Xhalf2 vdd vss nbias vco_p vco_n ref_p ref_n pd_n pd_p pd_half

* ------------------------------------------------------------------------------
* Lead-lag filter
* ------------------------------------------------------------------------------
XR1p  vdd    pd_p   vss  sky130_fd_pr__res_high_po w=1 l=251.3  $ 82 kohm, sets the DC gain
XR1n  vdd    pd_n   vss  sky130_fd_pr__res_high_po w=1 l=251.3  $ 82 kohm, sets the DC gain
XR2p  pd_p   zero_p vss  sky130_fd_pr__res_high_po w=1 l=1.96   $ 1.0 kohm, sets the crossover
XR2n  pd_n   zero_n vss  sky130_fd_pr__res_high_po w=1 l=1.96   $ 1.0 kohm, sets the crossover

* C1 is two 4.15 pF units in antiparallel, so each side carries one bottom plate.
XC1a  zero_p zero_n  sky130_fd_pr__cap_mim_m3_1 w=45.5 l=45.5  $ 4.15 pF, zero near 9.5 MHz
XC1b  zero_n zero_p  sky130_fd_pr__cap_mim_m3_1 w=45.5 l=45.5  $ 4.15 pF, zero near 9.5 MHz

* ------------------------------------------------------------------------------
* Mean-current sources
* ------------------------------------------------------------------------------
* Each source carries 10.7 of the 15 uA that a filter node takes at quadrature,
* so R1 drops about 0.4 V. Its gate rises to vdd with nbias, so the filter rests
* at vdd while powered down.
XMfr  fgate  nbias  vss  vss  sky130_fd_pr__nfet_01v8 w=1.07 l=1 ad=0.31 as=0.31 pd=2.72 ps=2.72  $ 10.7 uA reference
XMfd  fgate  fgate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long, output resistance far above R1
XMfp  pd_p   fgate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10.7 uA, saturated with 0.4 V across
XMfn  pd_n   fgate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10.7 uA, saturated with 0.4 V across

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwp   pd_p   vss  5f   $ wire estimate
Cwn   pd_n   vss  5f   $ wire estimate
Cwz   zero_p vss  3f   $ wire estimate
Cwy   zero_n vss  3f   $ wire estimate
Cwf   fgate  vss  3f   $ wire estimate
.ends xor_pd
