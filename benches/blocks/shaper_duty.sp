Fatrill shaper duty bench
* ==============================================================================
* shaper_duty.sp   Shaped reference: duty, swing and edge time
* ==============================================================================
.param full = 0
.param amp  = {full > 0.5 ? vdd : 0.6}
.param period = 833.33p
.csparam vdd = {vdd}

* supply and enable
Vdd    vdd    0      {vdd}
Ven    en     0      pwl(0 0 5n 0 5.15n {vdd})

* tail bias, as strong as the bias cell's driver
Ibias  vdd    nbias  pwl(0 0 5n 0 5.15n 320u)
XMbias nbias  nbias  0      0    sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* 1.2 GHz clock about vdd/2, 150 ps edges, 200 ohm source
Vclk   clk_s  0      pulse({vdd/2-amp/2} {vdd/2+amp/2} 1n 150p 150p {period/2-150p} {period})
Rclk   clk_s  clk_in 200

* coarse code
Vc1    coarse1 0     {floor(coarse/2)*vdd}
Vc0    coarse0 0     {(coarse-2*floor(coarse/2))*vdd}

* shaper, the dummy output buffer and estimated detector and latch loads
Xshp   vdd 0 nbias en clk_in coarse1 coarse0 ref_p ref_n shaper
Xdum   vdd 0 nbias ref_p ref_n dum_p dum_n out_buffer
Crp    ref_p  0      15f
Crn    ref_n  0      15f

.save v(ref_p) v(ref_n)
.tran 10p 40n 0 10p

.control
run
let vd = v(ref_p)-v(ref_n)

* ten periods from the first rising crossing after 25 ns
meas tran t0 when vd=0 rise=1 td=25n
meas tran t10 when vd=0 rise=11 td=25n
let high = 0
let k = 1
while k <= 10
  set kk = "$&k"
  meas tran tr when vd=0 rise=$kk td=25n
  meas tran tf when vd=0 fall=1 td=$&tr
  let high = high + tf - tr
  let k = k + 1
end
let duty_pct = 100*high/(t10-t0)

meas tran vmax max vd from=25n to=40n
meas tran vmin min vd from=25n to=40n
let swing_mv = (vmax-vmin)*1000

* 20 to 80 % time, mean of three rising edges
let v20 = vmin+0.2*(vmax-vmin)
let v80 = vmin+0.8*(vmax-vmin)
let rsum = 0
let k = 1
while k <= 3
  set kk = "$&k"
  meas tran ta when vd=v20 rise=$kk td=25n
  meas tran tb when vd=v80 rise=1 td=$&ta
  let rsum = rsum + tb - ta
  let k = k + 1
end
let rise_ps = rsum/3*1e12

echo "duty_pct = $&duty_pct"
echo "swing_mv = $&swing_mv"
echo "rise_ps = $&rise_ps"
.endc
.end
