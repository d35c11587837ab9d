* ==============================================================================
* fatrill.spice   Fatrill macro top level
* ==============================================================================
* The decks include cells/xor_pd.spice and rtl/lockdet_cosim.spice beside this.
.subckt fatrill vdd vss clk_in en coarse1 coarse0 clk_bench out_p out_n ready

* reference
Xbias    vdd vss en nbias bias

* shaped input
Xshaper  vdd vss nbias en clk_in coarse1 coarse0 ref_p ref_n shaper

* phase detector, filter and amplifier
Xpd      vdd vss nbias ref_p ref_n vco_p vco_n pd_p pd_n xor_pd
Xamp     vdd vss nbias pd_p pd_n vc_p vc_n error_amp

* oscillator and output
Xvco     vdd vss nbias en vc_p vc_n coarse1 coarse0 vco_p vco_n vco_core
Xbuffer  vdd vss nbias vco_p vco_n out_p out_n out_buffer

* dummy output on the shaped side
Xdummy   vdd vss nbias ref_p ref_n dummy_p dummy_n out_buffer
XCdp     dummy_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ stands for the 100 fF output load
XCdn     dummy_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ stands for the 100 fF output load

* lock indicator
Xlatch   vdd vss nbias en ref_p ref_n vco_p vco_n q_p q_n f_p f_n lock_latch
Xconv    vdd vss nbias en q_p q_n f_p f_n lock_ind level_conv
Xlockdet vdd vss en clk_bench lock_ind ready lockdet

* wire estimates
* Floorplan sketch: shaper, detector and filter, amplifier, VCO core and
* output buffer in a row about 420 um long, lock latch and level converter
* beside the detector. Metal 2 at 0.1 fF/um plus 1 fF of vias per net.
Cw_ref_p ref_p vss 9f   $ 80 um, shaper to detector, latch and dummy buffer
Cw_ref_n ref_n vss 9f   $ 80 um, shaper to detector, latch and dummy buffer
Cw_vco_p vco_p vss 11f  $ 100 um, core back to detector and latch, and to buffer
Cw_vco_n vco_n vss 11f  $ 100 um, core back to detector and latch, and to buffer
Cw_pd_p  pd_p  vss 4f   $ 30 um, filter to amplifier
Cw_pd_n  pd_n  vss 4f   $ 30 um, filter to amplifier
Cw_vc_p  vc_p  vss 5f   $ 40 um, amplifier to core
Cw_vc_n  vc_n  vss 5f   $ 40 um, amplifier to core
Cw_nbias nbias vss 50f  $ 450 um, routed to every block
.ends fatrill
