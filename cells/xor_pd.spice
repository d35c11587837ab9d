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
XR1p  vdd   pd_p   vss  sky130_fd_pr__res_high_po w=1 l=116.1  $ 38 kohm
XR1n  vdd   pd_n   vss  sky130_fd_pr__res_high_po w=1 l=116.1  $ 38 kohm
XR2p  pd_p  zero_p vss  sky130_fd_pr__res_high_po w=1 l=3.7   $ 1.58 kohm, R2/(R1+R2) 1/25
XR2n  pd_n  zero_n vss  sky130_fd_pr__res_high_po w=1 l=3.7   $ 1.58 kohm, R2/(R1+R2) 1/25

* C1 is two 5 pF units in antiparallel, so each side carries one bottom plate.
XC1a  zero_p zero_n  sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF, zero near 5 MHz
XC1b  zero_n zero_p  sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF, zero near 5 MHz

* ------------------------------------------------------------------------------
* Ripple capacitor
* ------------------------------------------------------------------------------
XCra  pd_p  pd_n  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5   $ 25 fF, pole near 1 GHz
XCrb  pd_n  pd_p  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5   $ 25 fF, pole near 1 GHz

Cwp   pd_p  vss  5f   $ wire estimate
Cwn   pd_n  vss  5f   $ wire estimate
.ends xor_pd
