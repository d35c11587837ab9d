Fatrill shaper duty bench
* ==============================================================================
* shaper_duty.sp   Shaped reference duty, edges, stress and duty loop gain
* ==============================================================================
.include cells/xor_pd.spice

.param full   = 0
.param duty   = 50
.param amp    = {full > 0.5 ? vdd : 0.6}
.param low    = {full > 0.5 ? 0 : vdd/2-0.3}
.param period = {1/1.2e9}
.param tedge  = 150p
.param thigh  = {duty/100*period - tedge}
.param bit1   = {floor(coarse/2)}
.param bit0   = {coarse - 2*floor(coarse/2)}

* timing
.param ten    = 10n
.param tduty  = 110n
.param tinj   = 145n
.param twin   = 200n
.param probe  = 1
.param tstop  = {probe > 0.5 ? 450n : 140n}
.param fbase  = 4e6
.param iamp   = 0.15u
.csparam ten = {ten}
.csparam tduty = {tduty}
.csparam twin = {twin}
.csparam tstop = {tstop}
.csparam fbase = {fbase}
.csparam iamp = {iamp}
.csparam probe = {probe}

* supplies and pins
Vdd    vdd     0        {vdd}
Vdds   vdd     vdd_shp  0
Ven    en      0        pwl(0 0 {ten} 0 {ten+150p} {vdd})
Vc1    coarse1 0        {bit1*vdd}
Vc0    coarse0 0        {bit0*vdd}

* input clock, 200 ohm source, 150 ps edges
Vclk   clk_s   0        pulse({low} {low+amp} 1n {tedge} {tedge} {thigh} {period})
Rclk   clk_s   clk_in   200

* The clock runs from t = 0, so the coupled gate and the bias divider start
* from their running levels to show the powered-down stress without a
* start-up step.
.ic v(xshp.vbi) = {0.6154*vdd} v(xshp.in_a) = {0.6154*vdd - 0.36*amp*duty/100}

* VCO side of the detector and latch, CML levels in quadrature
Vvp    vp_s    0        pulse({vdd-0.6} {vdd-0.3} {1n+period/4} {tedge} {tedge} {period/2-tedge} {period})
Vvn    vn_s    0        pulse({vdd-0.3} {vdd-0.6} {1n+period/4} {tedge} {tedge} {period/2-tedge} {period})
Rvp    vp_s    vco_p    1.2k
Rvn    vn_s    vco_n    1.2k

* bias, shaper and its next stages
Xbias  vdd 0 en nbias bias
Xshp   vdd_shp 0 nbias en clk_in coarse1 coarse0 ref_p ref_n shaper
Xpd    vdd 0 nbias ref_p ref_n vco_p vco_n pd_p pd_n xor_pd
Xlatch vdd 0 nbias en ref_p ref_n vco_p vco_n q_p q_n f_p f_n lock_latch
Xdum   vdd 0 nbias ref_p ref_n dum_p dum_n out_buffer
XCdp   dum_p   0        sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCdn   dum_n   0        sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Cwrp   ref_p   0        5f
Cwrn   ref_n   0        5f

* ------------------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------------------
* Twelve tones of current go into the amplifier's output node trim once the
* loop has settled. The amplifier's output resistance is far above the
* impedance of the network it drives, so the return current of its two
* output devices against the total gives the loop gain (Middlebrook).
Binj   0 xshp.trim I = time < {tinj} ? 0 :
+ {iamp}*( sin(2*pi*1*{fbase}*time+0.31) + sin(2*pi*2*{fbase}*time+1.26)
+ + sin(2*pi*3*{fbase}*time+2.83) + sin(2*pi*4*{fbase}*time+5.03)
+ + sin(2*pi*5*{fbase}*time+1.57) + sin(2*pi*6*{fbase}*time+4.71)
+ + sin(2*pi*8*{fbase}*time+0.94) + sin(2*pi*10*{fbase}*time+3.46)
+ + sin(2*pi*12*{fbase}*time+2.20) + sin(2*pi*16*{fbase}*time+5.65)
+ + sin(2*pi*20*{fbase}*time+4.08) + sin(2*pi*24*{fbase}*time+0.63) )

.save v(ref_p) v(ref_n) i(Vdds) v(clk_in) v(en) v(nbias) v(vdd)
.save v(xshp.in_a) v(xshp.in_b) v(xshp.vbi) v(xshp.src1) v(xshp.trim)
.save v(xshp.lim1_p) v(xshp.lim1_n)
.save @m.xshp.xmdo.msky130_fd_pr__pfet_01v8[id] @m.xshp.xmdb.msky130_fd_pr__nfet_01v8[id]
.option klu
.tran 20p {tstop} 0 20p

.control
run

* ------------------------------------------------------------------------------
* Duty, swing and edge
* ------------------------------------------------------------------------------
* The bias is up 20 ns after en, and at ss_cold with a rail-to-rail input the
* duty loop takes up to 80 ns more, so the duty is read over 30 periods from
* tduty = en + 100 ns, before the probe tones start.
let vd = v(ref_p)-v(ref_n)
let high = 0
let k = 1
while k <= 30
  set kk = "$&k"
  meas tran tr when vd=0 rise=$kk td=$&tduty
  meas tran tf when vd=0 fall=1 td=$&tr
  let high = high + tf - tr
  if k = 1
    let t0 = tr
  end
  let k = k + 1
end
meas tran t30 when vd=0 rise=31 td=$&tduty
let duty_pct = 100*high/(t30-t0)
let duty_error_pct = abs(duty_pct-50)

meas tran vmax max vd from=$&t0 to=$&t30
meas tran vmin min vd from=$&t0 to=$&t30
let swing_mv = (vmax-vmin)*1000

let v20 = vmin+0.2*(vmax-vmin)
let v80 = vmin+0.8*(vmax-vmin)
let rsum = 0
let k = 1
while k <= 6
  set kk = "$&k"
  meas tran ta when vd=v20 rise=$kk td=$&tduty
  meas tran tb when vd=v80 rise=1 td=$&ta
  let rsum = rsum + tb - ta
  let k = k + 1
end
let rise_ps = rsum/6*1e12

meas tran ishp avg i(Vdds) from=$&t0 to=$&t30
let idd_ma = ishp*1000

* ------------------------------------------------------------------------------
* Input path stress
* ------------------------------------------------------------------------------
* Largest voltage between any two terminals of the coupling, bias and first
* pair devices, over power-down, wake and running.
let sv = abs(v(clk_in)-v(xshp.in_a))
let dv = abs(v(xshp.in_a))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.vbi)-v(xshp.in_a))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.lim1_n)-v(xshp.in_a))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.in_a)-v(xshp.src1))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.lim1_n)-v(xshp.src1))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.lim1_p)-v(xshp.in_b))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.in_b)-v(xshp.src1))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.lim1_p)-v(xshp.src1))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.lim1_p))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.lim1_n))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.in_b))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.src1)-v(nbias))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xshp.trim)-v(xshp.in_b))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(vdd)-v(xshp.trim))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(en)-v(xshp.trim))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(en)-v(xshp.vbi))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(vdd)-v(xshp.in_a))
let sv = (sv+dv+abs(sv-dv))/2
let stress_v = vecmax(sv)

echo "duty_pct = $&duty_pct"
echo "duty_error_pct = $&duty_error_pct"
echo "swing_mv = $&swing_mv"
echo "rise_ps = $&rise_ps"
echo "idd_ma = $&idd_ma"
echo "stress_v = $&stress_v"

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------
* Runs with probe = 0 stop after the duty window and print no loop gain.
if probe > 0.5
* The return current of the output pair and the injected current are taken
* at each tone over an exact number of tone and clock periods.
* The kit's pfet reports its drain current as positive.
let iret = @m.xshp.xmdo.msky130_fd_pr__pfet_01v8[id] - @m.xshp.xmdb.msky130_fd_pr__nfet_01v8[id]
linearize iret
let tt = time
let n0 = floor(twin/20p+0.5)
let n1 = floor(tstop/20p+0.5)-1
let tw = tt[n0,n1]
let iw = iret[n0,n1]
let harm = vector(12)
let harm[0] = 1
let harm[1] = 2
let harm[2] = 3
let harm[3] = 4
let harm[4] = 5
let harm[5] = 6
let harm[6] = 8
let harm[7] = 10
let harm[8] = 12
let harm[9] = 16
let harm[10] = 20
let harm[11] = 24
let phas = vector(12)
let phas[0] = 0.31
let phas[1] = 1.26
let phas[2] = 2.83
let phas[3] = 5.03
let phas[4] = 1.57
let phas[5] = 4.71
let phas[6] = 0.94
let phas[7] = 3.46
let phas[8] = 2.20
let phas[9] = 5.65
let phas[10] = 4.08
let phas[11] = 0.63
let tmag = vector(12)
let tdeg = vector(12)
let k = 0
while k < 12
  let w = 2*pi*harm[k]*fbase
  let ar = 2*mean(iw*cos(w*tw))
  let ai = 2*mean(iw*sin(w*tw))
  let br = 2*mean(iamp*sin(w*tw+phas[k])*cos(w*tw))
  let bi = 2*mean(iamp*sin(w*tw+phas[k])*sin(w*tw))
  let ret = ar - j(ai)
  let tot = ret + br - j(bi)
  let loop = -ret/tot
  let tmag[k] = mag(loop)
  let deg = ph(loop)*180/pi
  if deg > 0
    let deg = deg - 360
  end
  let tdeg[k] = deg
  let k = k + 1
end
print tmag tdeg

let loop_ugf_mhz = 0
let loop_margin_deg = 0
let k = 0
while k < 11
  if tmag[k] >= 1
    if tmag[k+1] < 1
      let x = ln(tmag[k])/(ln(tmag[k])-ln(tmag[k+1]))
      let loop_ugf_mhz = harm[k]*fbase*(harm[k+1]/harm[k])^x/1e6
      let loop_margin_deg = 180 + tdeg[k] + x*(tdeg[k+1]-tdeg[k])
    end
  end
  let k = k + 1
end

echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "loop_margin_deg = $&loop_margin_deg"
end
.endc
.end
