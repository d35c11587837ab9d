pd_curve: detector curve, gain and filter of xor_pd
* ==============================================================================
* pd_curve.sp   Detector curve, detector gain and filter zero
* ==============================================================================
.include cells/xor_pd.spice

.param per   = 833.333p
.param nbeat = 72
.param edge  = 150p
.param high  = {vdd-0.3}
.param low   = {vdd-0.6}
.param vmid  = {vdd-0.45}
.param hold  = {vdd-0.35}
.csparam tper  = {per}
.csparam nbeat = {nbeat}

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
* op takes the dc value of Ven, the transient the enable edge.
Vdd    vdd    0  {vdd}
Ven    en     0  dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
Xbias  vdd 0 en nbias bias

* ------------------------------------------------------------------------------
* Filter with the amplifier behind it
* ------------------------------------------------------------------------------
* Every detector input sits at the middle of the swing, which gives each
* filter node the mean current of quadrature. The test current goes across
* the filter.
Vmid   mid    0  {vmid}
Xpd    vdd 0 nbias mid mid mid mid pd_p pd_n xor_pd
Iinj   pd_p   pd_n  dc 0 ac 1u
Xamp   vdd 0 nbias pd_p pd_n vc_p vc_n error_amp
Cvp    vc_p   0  30f   $ VCO control pair and wire
Cvn    vc_n   0  30f   $ VCO control pair and wire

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
Xhalf1 vdd 0 nbias ref_p ref_n vco_p vco_n hold_n hold_p pd_half
Xhalf2 vdd 0 nbias vco_p vco_n ref_p ref_n hold_n hold_p pd_half
Vhp    hold_p 0  {hold}
Vhn    hold_n 0  {hold}
Xlatch vdd 0 nbias en ref_p ref_n vco_p vco_n q_p q_n f_p f_n lock_latch
Xbufv  vdd 0 nbias vco_p vco_n bv_p bv_n out_buffer
Xbufr  vdd 0 nbias ref_p ref_n br_p br_n out_buffer
Cbvp   bv_p   0  100f
Cbvn   bv_n   0  100f
Cbrp   br_p   0  100f
Cbrn   br_n   0  100f
Cwrp   ref_p  0  5f   $ wire estimate
Cwrn   ref_n  0  5f   $ wire estimate
Cwvp   vco_p  0  5f   $ wire estimate
Cwvn   vco_n  0  5f   $ wire estimate

.control
set num_threads=1

* Results live in the constant plot, because every analysis makes a new plot.
let npts  = nbeat
let keep  = vector(2)
let curve = vector(npts)
let phase = vector(npts)
let tstop = 40n + (nbeat + 2)*tper

* filter resistance and zero, with the level of quadrature
op
let cm = (v(pd_p) + v(pd_n))/2
let across = vdd - cm
echo "cm_v = $&cm"
echo "r1_drop_v = $&across"
let keep[0] = cm
ac dec 50 1e3 1e9
let z = mag(v(pd_p) - v(pd_n))/2e-6
meas ac r0 find z at=1e3 > /dev/null
meas ac rinf find z at=100e6 > /dev/null
let zz = rinf*sqrt(2)
meas ac fz when z=zz fall=last > /dev/null
let fz_mhz = fz/1e6
let keep[1] = r0
let r0_kohm = r0/1e3
echo "r0_kohm = $&r0_kohm"
echo "fz_mhz = $&fz_mhz"

* The bias is up by 30 ns; the windows are single reference periods from 40 ns.
let hold_v = keep[0]
alterparam hold = $&hold_v
reset
tran 5p $&tstop 0 10p
let idiff = i(Vhp) - i(Vhn)
let r0 = keep[1]
let k = 0
while k lt npts
  let t1 = 1n + (floor(39n/tper) + k)*tper
  let t2 = t1 + tper
  meas tran ik avg idiff from=$&t1 to=$&t2 > /dev/null
  let m = floor(39n/tper) + k + 0.25
  let ph = 360*m/nbeat
  let phase[k] = ph - 360*floor(ph/360)
  let curve[k] = ik*r0
  let k = k + 1
end

* slope through quadrature from the points within 20 degrees
let best = 0
let dist = 1000
let zero = 0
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
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let kpd = abs(slope)
let peak = vecmax(abs(curve))
let shape = peak/(kpd*pi/2)
echo "kpd_v_per_rad = $&kpd"
echo "slope_v_per_rad = $&slope"
echo "zero_deg = $&zero"
echo "peak_v = $&peak"
echo "peak_ratio = $&shape"
.endc
.end
