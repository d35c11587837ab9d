Fatrill VCO core edge-combining bench
* ==============================================================================
* vco_core.sp   Output period spread over a ring cycle, centre control
* ==============================================================================

* supply, enable and the macro's bias
Vdd    vdd    0      {vdd}
Ven    en     0      pwl(0 0 5n 0 5.15n {vdd})
Xbias  vdd    0      en     nbias  bias

* fine control at the centre, common mode at vdd-0.45 V
Vcp    vcp_s  0      {vdd-0.45}
Rcp    vcp_s  vc_p   100
Vcn    vcn_s  0      {vdd-0.45}
Rcn    vcn_s  vc_n   100

* coarse code of the corner
Vc1    coarse1 0     {floor(coarse/2)*vdd}
Vc0    coarse0 0     {(coarse-2*floor(coarse/2))*vdd}

Xvco   vdd 0 nbias en vc_p vc_n coarse1 coarse0 out_p out_n vco_core

* next stages: two detector halves, the lock latch and the output buffer
Vref_p ref_p  0      {vdd-vdd/6}
Vref_n ref_n  0      {vdd-vdd/3}
Xhalf1 vdd 0 nbias ref_p ref_n out_p out_n pd_x pd_y pd_half
Xhalf2 vdd 0 nbias out_p out_n ref_p ref_n pd_x pd_y pd_half
Rpdx   vdd    pd_x   38k
Rpdy   vdd    pd_y   38k
Xlatch vdd 0 nbias en ref_p ref_n out_p out_n q_p q_n f_p f_n lock_latch
Xbuf   vdd 0 nbias out_p out_n buf_p buf_n out_buffer
Cbufp  buf_p  0      100f
Cbufn  buf_n  0      100f
Cwp    out_p  0      5f   $ wire estimate
Cwn    out_n  0      5f   $ wire estimate

.save v(out_p) v(out_n)
.option klu
.tran 5p 100n 0 5p
* The bias cell takes up to 40 ns to settle and the ring a few more, so the
* periods are taken from 80 ns on.

.control
run
let vd = v(out_p)-v(out_n)
let edges = vector(13)
let k = 0
while k < 13
  let kk = k + 1
  meas tran tk when vd=0 rise=$&kk td=80n
  let edges[k] = tk
  let k = k + 1
end
let periods = edges[1,12] - edges[0,11]
let spread = (vecmax(periods) - vecmin(periods))*1e12
let f = 12/(edges[12]-edges[0])/1e9
echo "edge_spread_ps = $&spread"
echo "f_ghz = $&f"
.endc
.end
