Fatrill model bench: start of the reference, shaper and ring
* ==============================================================================
* start.sp   Bias, shaper and ring start from enable, loop open
* ==============================================================================
.include cells/xor_pd.spice

.param fref  = 1.2e9
.param tstop = 90n
.param period = {1/fref}
.param tedge  = 150p
.param vmid   = {vdd-0.45}
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supplies, pins and input
* ------------------------------------------------------------------------------
* Enable, input and coarse code as in the wake bench.
Vdd    vdd     0  {vdd}
Ven    en      0  pwl(0 0 20n 0 20.1n {vdd})
Vc1    coarse1 0  {floor(coarse/2)*vdd}
Vc0    coarse0 0  {(coarse-2*floor(coarse/2))*vdd}
Vsrc   src     0  pulse({vdd/2-0.3} {vdd/2+0.3} 1n {tedge} {tedge} {period/2-tedge} {period})
Rsrc   src     clk_in 200

* ------------------------------------------------------------------------------
* Macro blocks with the loop open
* ------------------------------------------------------------------------------
* Every block of the macro hangs on the one bias, so nbias carries its own
* load. The detector sees the shaped input and the VCO but drives only its
* filter; the amplifier takes a second filter whose detector inputs sit at
* the middle of the swing, so the VCO runs at its centre.
Xbias    vdd 0 en nbias bias
Xshaper  vdd 0 nbias en clk_in coarse1 coarse0 ref_p ref_n shaper
Xpd      vdd 0 nbias ref_p ref_n vco_p vco_n pd_p pd_n xor_pd
Vmid     mid     0  {vmid}
Xpdmid   vdd 0 nbias mid mid mid mid fm_p fm_n xor_pd
Xamp     vdd 0 nbias fm_p fm_n vc_p vc_n error_amp
Xvco     vdd 0 nbias en vc_p vc_n coarse1 coarse0 vco_p vco_n vco_core
Xbuffer  vdd 0 nbias vco_p vco_n out_p out_n out_buffer
Xdummy   vdd 0 nbias ref_p ref_n dummy_p dummy_n out_buffer
XCdp     dummy_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCdn     dummy_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xlatch   vdd 0 nbias en ref_p ref_n vco_p vco_n q_p q_n f_p f_n lock_latch
Xconv    vdd 0 nbias en q_p q_n f_p f_n lock_ind level_conv
Cloadp   out_p   0  100f
Cloadn   out_n   0  100f

* wire estimates of the macro
Cw_ref_p ref_p 0 9f
Cw_ref_n ref_n 0 9f
Cw_vco_p vco_p 0 11f
Cw_vco_n vco_n 0 11f
Cw_pd_p  pd_p  0 4f
Cw_pd_n  pd_n  0 4f
Cw_fm_p  fm_p  0 4f
Cw_fm_n  fm_n  0 4f
Cw_vc_p  vc_p  0 5f
Cw_vc_n  vc_n  0 5f
Cw_nbias nbias 0 50f

.save v(src) v(en) v(nbias) v(ref_p) v(ref_n) v(vco_p) v(vco_n)
.option klu
.tran 20p {tstop} 0 20p

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let src = v(src)
let en = v(en)
let nbias = v(nbias)
let ref = v(ref_p) - v(ref_n)
let vco = v(vco_p) - v(vco_n)
wrdata start.dat src en nbias ref vco
echo "start_done = 1"
.endc
.end
