loop_ac: loop gain of the transistor loop blocks
* ==============================================================================
* loop_ac.sp   Loop gain, crossover, margin and lock-in
* ==============================================================================
.include cells/xor_pd.spice

.param per   = 833.333p
.param nbeat = 72
.param edge  = 150p
.param high  = {vdd-0.3}
.param low   = {vdd-0.6}
.param vmid  = {vdd-0.45}
.param hold  = {vdd-0.35}
.param idiff = 0
.param delay = 208p
.csparam tper  = {per}
.csparam nbeat = {nbeat}
.csparam tdel  = {delay}
.csparam vsup  = {vdd}

* ------------------------------------------------------------------------------
* Supplies, enable and bias
* ------------------------------------------------------------------------------
* op takes the dc value of Ven, the transients the enable edge. The two
* sections have their own supplies, so each transient runs one of them.
Vdd    vdd    0  {vdd}
Vdda   vdd_a  0  {vdd}
Vddc   vdd_c  0  {vdd}
Ven    en     0  dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
Xbias  vdd 0 en nbias bias

* ------------------------------------------------------------------------------
* Filter, amplifier and VCO in series
* ------------------------------------------------------------------------------
* Every detector input sits at the middle of the swing, which gives each
* filter node the mean current of quadrature. The test current goes across
* the filter; its dc value moves the control for the tuning gain.
Vmid   mid    0  {vmid}
Xpd    vdd_a 0 nbias mid mid mid mid pd_p pd_n xor_pd
Iinj   pd_p   pd_n  dc {idiff} ac 1u
Xamp   vdd_a 0 nbias pd_p pd_n vc_p vc_n error_amp
Vc1    coarse1 0  {floor(coarse/2)*vdd}
Vc0    coarse0 0  {(coarse-2*floor(coarse/2))*vdd}
Xvco   vdd_a 0 nbias en vc_p vc_n coarse1 coarse0 osc_p osc_n vco_core
Xlatv  vdd_a 0 nbias en mid mid osc_p osc_n lq_p lq_n lf_p lf_n lock_latch
Xbufa  vdd_a 0 nbias osc_p osc_n ba_p ba_n out_buffer
Xhva   vdd_a 0 nbias mid mid osc_p osc_n vdd_a vdd_a pd_half
Xhvb   vdd_a 0 nbias osc_p osc_n mid mid vdd_a vdd_a pd_half
Cbap   ba_p   0  100f
Cban   ba_n   0  100f
Cwop   osc_p  0  5f   $ wire estimate
Cwon   osc_n  0  5f   $ wire estimate

* ------------------------------------------------------------------------------
* Detector curve
* ------------------------------------------------------------------------------
* A copy of the two halves works into sources held at the filter's level, and
* the VCO clock runs slow by one period in nbeat, so its phase sweeps a whole
* turn in nbeat periods. Both clocks come from 1.2 kohm, the output resistor
* of the VCO and of the shaper's replica, and carry their other loads.
Vrp    src_rp 0  pulse({low}  {high} 1n {edge} {edge} {per/2-edge} {per})
Vrn    src_rn 0  pulse({high} {low}  1n {edge} {edge} {per/2-edge} {per})
Vvp    src_vp 0  pulse({low}  {high} 1n {edge} {edge} {per*(1+1/nbeat)/2-edge} {per*(1+1/nbeat)})
Vvn    src_vn 0  pulse({high} {low}  1n {edge} {edge} {per*(1+1/nbeat)/2-edge} {per*(1+1/nbeat)})
Rrp    src_rp ref_p  1.2k
Rrn    src_rn ref_n  1.2k
Rvp    src_vp vco_p  1.2k
Rvn    src_vn vco_n  1.2k
Xhalf1 vdd_c 0 nbias ref_p ref_n vco_p vco_n hold_n hold_p pd_half
Xhalf2 vdd_c 0 nbias vco_p vco_n ref_p ref_n hold_n hold_p pd_half
Vhp    hold_p 0  {hold}
Vhn    hold_n 0  {hold}
Xlatch vdd_c 0 nbias en ref_p ref_n vco_p vco_n q_p q_n f_p f_n lock_latch
Xbufv  vdd_c 0 nbias vco_p vco_n bv_p bv_n out_buffer
Xbufr  vdd_c 0 nbias ref_p ref_n br_p br_n out_buffer
Cbvp   bv_p   0  100f
Cbvn   bv_n   0  100f
Cbrp   br_p   0  100f
Cbrn   br_n   0  100f
Cwrp   ref_p  0  5f   $ wire estimate
Cwrn   ref_n  0  5f   $ wire estimate
Cwvp   vco_p  0  5f   $ wire estimate
Cwvn   vco_n  0  5f   $ wire estimate

.save v(pd_p) v(pd_n) v(vc_p) v(vc_n) v(xvco.g_fast) v(xvco.g_slow)
.save v(osc_p) v(osc_n) i(Vhp) i(Vhn)

.control
set num_threads=1

* Results live in the constant plot, because every analysis makes a new plot.
let npts  = nbeat
let keep  = vector(12)
let curve = vector(npts)
let phase = vector(npts)
let tstop = 40n + (nbeat + 2)*tper

* ------------------------------------------------------------------------------
* Small-signal chain
* ------------------------------------------------------------------------------
op
let keep[0] = (v(pd_p) + v(pd_n))/2
ac dec 50 1e4 2e10
let tc = (v(vc_p) - v(vc_n))/1e-6
let tg = (v(xvco.g_fast) - v(xvco.g_slow))/1e-6
let z  = mag(v(pd_p) - v(pd_n))/2e-6
let ga = mag((v(vc_p) - v(vc_n))/(v(pd_p) - v(pd_n)))
let hc = mag((v(xvco.g_fast) - v(xvco.g_slow))/(v(vc_p) - v(vc_n)))
meas ac r0 find z at=1e4 > /dev/null
meas ac rinf find z at=100e6 > /dev/null
let zz = rinf*sqrt(2)
meas ac fz when z=zz fall=last > /dev/null
meas ac a0 find ga at=1e6 > /dev/null
let a3 = a0/sqrt(2)
meas ac fa when ga=a3 > /dev/null
meas ac h0 find hc at=1e6 > /dev/null
let h3 = h0/sqrt(2)
meas ac fh when hc=h3 > /dev/null
let tc0 = mag(tc[0])
let tg0 = mag(tg[0])
let keep[1] = r0
let keep[2] = tc0
let fz_mhz = fz/1e6
let amp_pole_mhz = fa/1e6
let ctl_pole_mhz = fh/1e6
echo "fz_mhz = $&fz_mhz"
echo "gain = $&a0"
echo "amp_pole_mhz = $&amp_pole_mhz"
echo "ctl_pole_mhz = $&ctl_pole_mhz"

* normalised path from detector current to the tail gates
let tn_mag = mag(tg)/tg0
let tn_ph  = cph(tg) - cph(tg[0])
set acplot = "$curplot"

* ------------------------------------------------------------------------------
* Tuning gain
* ------------------------------------------------------------------------------
* A dc test current of 80 nA moves the control by about 0.1 V either way.
* The bias is up by 30 ns; eight periods are read from 45 ns.
alterparam idiff = 80n
reset
alter Vddc dc = 0
tran 10p 57n 0 10p
let vd = v(osc_p) - v(osc_n)
meas tran ta when vd=0 rise=1 td=45n > /dev/null
meas tran tb when vd=0 rise=9 td=45n > /dev/null
let vcd = v(vc_p) - v(vc_n)
meas tran vk avg vcd from=45n to=57n > /dev/null
let keep[3] = 8/(tb - ta)
let keep[4] = vk
alterparam idiff = -80n
reset
alter Vddc dc = 0
tran 10p 57n 0 10p
let vd = v(osc_p) - v(osc_n)
meas tran ta when vd=0 rise=1 td=45n > /dev/null
meas tran tb when vd=0 rise=9 td=45n > /dev/null
let vcd = v(vc_p) - v(vc_n)
meas tran vk avg vcd from=45n to=57n > /dev/null
let keep[5] = 8/(tb - ta)
let keep[6] = vk
let keep[7] = (keep[3] - keep[5])/(keep[4] - keep[6])
let kvco_mhz = keep[7]/1e6
echo "kvco_mhz_per_v = $&kvco_mhz"

* ------------------------------------------------------------------------------
* Detector curve
* ------------------------------------------------------------------------------
* The windows are single reference periods from 40 ns.
let hold_v = keep[0]
alterparam idiff = 0
alterparam hold = $&hold_v
reset
alter Vdda dc = 0
tran 5p $&tstop 0 10p
let idet = i(Vhp) - i(Vhn)
let k = 0
while k lt npts
  let t1 = 1n + (floor(39n/tper) + k)*tper
  let t2 = t1 + tper
  meas tran ik avg idet from=$&t1 to=$&t2 > /dev/null
  let m = floor(39n/tper) + k + 0.25
  let ph = 360*m/nbeat
  let phase[k] = ph - 360*floor(ph/360)
  let curve[k] = ik
  let k = k + 1
end

* slope through the crossing nearest quadrature, from points within 20 degrees
let zero = 0
let dist = 1000
let k = 0
while k lt npts
  let kn = k + 1 - npts*floor((k + 1)/npts)
  let pa = phase[k]
  let pb = phase[kn]
  if (pb gt pa) and (curve[k]*curve[kn] le 0)
    let zk = pa + (pb - pa)*curve[k]/(curve[k] - curve[kn])
    if abs(zk - 90) lt dist
      let dist = abs(zk - 90)
      let zero = zk
    end
  end
  let k = k + 1
end
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let n = 0
let k = 0
while k lt npts
  let dx = (phase[k] - zero)*pi/180
  if abs(dx) lt 20*pi/180
    let sx = sx + dx
    let sy = sy + curve[k]
    let sxx = sxx + dx*dx
    let sxy = sxy + dx*curve[k]
    let n = n + 1
  end
  let k = k + 1
end
let kpd_a = abs((n*sxy - sx*sy)/(n*sxx - sx*sx))
let peak_a = vecmax(abs(curve))
let kpd_v = kpd_a*keep[1]
let keep[8] = kpd_a
let keep[9] = peak_a
echo "kpd_v_per_rad = $&kpd_v"

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------
* The test current stood for half the detector's differential current, so
* the chain's gain to the control is half of tc.
setplot $acplot
let kloop = keep[8]*keep[2]/2*keep[7]
let k_ghz = kloop/1e9
let fvec = real(frequency)
let lmag = kloop*tn_mag/fvec
let lph  = tn_ph*180/pi - 90 - 360*fvec*tdel
let ldb  = db(lmag)
meas ac fx when ldb=0 fall=1 > /dev/null
meas ac phx find lph at=fx > /dev/null
let crossover_mhz = fx/1e6
let margin_deg = 180 + phx
let lockin_mhz = keep[9]/keep[8]*crossover_mhz
echo "k_ghz_per_rad = $&k_ghz"
echo "crossover_mhz = $&crossover_mhz"
echo "margin_deg = $&margin_deg"
echo "lockin_mhz = $&lockin_mhz"
.endc
.end
