Fatrill VCO edge bench
* ==============================================================================
* vco_edge.sp   VCO output swing and edge at the detector
* ==============================================================================
.include cells/xor_pd.spice

.param period = {1/1.2e9}
.param tedge  = 150p
.param bit1   = {floor(coarse/2)}
.param bit0   = {coarse - 2*floor(coarse/2)}

* supplies and pins
Vdd    vdd     0        {vdd}
Ven    en      0        pwl(0 0 10n 0 10.15n {vdd})
Vc1    coarse1 0        {bit1*vdd}
Vc0    coarse0 0        {bit0*vdd}

* fine control at centre, common mode at vdd-0.45 V
Vcp    vc_p    0        {vdd-0.45}
Vcn    vc_n    0        {vdd-0.45}

* reference side of the detector and latch, CML levels
Vrp    rp_s    0        pulse({vdd-0.6} {vdd-0.3} 1n {tedge} {tedge} {period/2-tedge} {period})
Vrn    rn_s    0        pulse({vdd-0.3} {vdd-0.6} 1n {tedge} {tedge} {period/2-tedge} {period})
Rrp    rp_s    ref_p    1.2k
Rrn    rn_s    ref_n    1.2k

* bias, core and its next stages
Xbias  vdd 0 en nbias bias
Xvco   vdd 0 nbias en vc_p vc_n coarse1 coarse0 vco_p vco_n vco_core
Xpd    vdd 0 nbias ref_p ref_n vco_p vco_n pd_p pd_n xor_pd
Xlatch vdd 0 nbias en ref_p ref_n vco_p vco_n q_p q_n f_p f_n lock_latch
Xbuf   vdd 0 nbias vco_p vco_n out_p out_n out_buffer
Clp    out_p   0        100f
Cln    out_n   0        100f
Cwvp   vco_p   0        5f
Cwvn   vco_n   0        5f

.save v(vco_p) v(vco_n)
.option klu
.tran 20p 100n 0 20p

.control
run

* The bias is up by 30 ns and the ring by 60 ns, so edges are read from
* 70 ns, as in shaper_duty.
let vd = v(vco_p)-v(vco_n)
meas tran t0 when vd=0 rise=1 td=70n
meas tran t24 when vd=0 rise=25 td=70n
meas tran vmax max vd from=$&t0 to=$&t24
meas tran vmin min vd from=$&t0 to=$&t24
let swing_mv = (vmax-vmin)*1000
let f_ghz = 24/(t24-t0)/1e9

let v20 = vmin+0.2*(vmax-vmin)
let v80 = vmin+0.8*(vmax-vmin)
let rsum = 0
let k = 1
while k <= 6
  set kk = "$&k"
  meas tran ta when vd=v20 rise=$kk td=70n
  meas tran tb when vd=v80 rise=1 td=$&ta
  let rsum = rsum + tb - ta
  let k = k + 1
end
let rise_ps = rsum/6*1e12

echo "swing_mv = $&swing_mv"
echo "rise_ps = $&rise_ps"
echo "f_ghz = $&f_ghz"
.endc
.end
