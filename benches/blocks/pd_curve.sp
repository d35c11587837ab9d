* pd_curve: detector curve of xor_pd through its lead-lag filter
* ==============================================================================
* pd_curve.sp   Detector curve against vco delay
* ==============================================================================
.include cells/xor_pd.spice

.param per   = 833.333p
.param edge  = 150p
.param delay = 0
.param guess = 0
.param high  = {vdd-0.3}
.param low   = {vdd-0.6}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The detector has its own supply source, so the bias diode's current is not
* counted in its draw.
Vdd   vdd    0      {vdd}
Ibias vdd    nbias  10u
XMb   nbias  nbias  0  0  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Clock sources
* ------------------------------------------------------------------------------
* Both clocks are CML levels behind 300 ohm, about the VCO output impedance.
Vrp   src_rp 0  PULSE({low}  {high} 0       {edge} {edge} {per/2-edge} {per})
Vrn   src_rn 0  PULSE({high} {low}  0       {edge} {edge} {per/2-edge} {per})
Vvp   src_vp 0  PULSE({low}  {high} {delay} {edge} {edge} {per/2-edge} {per})
Vvn   src_vn 0  PULSE({high} {low}  {delay} {edge} {edge} {per/2-edge} {per})
Rrp   src_rp ref_p  300
Rrn   src_rn ref_n  300
Rvp   src_vp vco_p  300
Rvn   src_vn vco_n  300

* ------------------------------------------------------------------------------
* Detector loaded by the amplifier
* ------------------------------------------------------------------------------
Vpd   vdd_pd 0      {vdd}
Xpd   vdd_pd 0 nbias ref_p ref_n vco_p vco_n pd_p pd_n xor_pd
Xamp  vdd    0 nbias pd_p pd_n vc_p vc_n error_amp
Cvco_p vc_p 0 20f   $ VCO fine-control input estimate
Cvco_n vc_n 0 20f   $ VCO fine-control input estimate

* The filter starts near its final value and the rest of the 200 ns settling
* is extrapolated from three windowed means, because a plain run would need
* several microseconds per point.
.ic v(pd_p)={high+guess/2} v(pd_n)={high-guess/2}

.csparam tper=per
.option noinit

.control
set num_threads=1
save pd_p pd_n i(Vpd)
let npts   = 36
let phase  = vector(npts)*360/npts
let mean   = vector(npts)*0
let common = vector(npts)*0
let supply = vector(npts)*0
let k = 0
while k < npts
  let ph = phase[k]
  let dl = ph/360*tper
  if ph <= 180
    let gs = 0.5*(ph/90 - 1)
  else
    let gs = 0.5*(3 - ph/90)
  end
  alterparam delay = $&dl
  alterparam guess = $&gs
  reset
  tran 1p 200n 0 10p
  let diff = v(pd_p) - v(pd_n)
  let cm   = (v(pd_p) + v(pd_n))/2
  meas tran w1 avg diff from=60n  to=80n > /dev/null
  meas tran w2 avg diff from=120n to=140n > /dev/null
  meas tran w3 avg diff from=180n to=200n > /dev/null
  meas tran c3 avg cm   from=180n to=200n > /dev/null
  meas tran i3 avg i(Vpd) from=180n to=200n > /dev/null
  let d1 = w2 - w1
  let d2 = w3 - w2
  if abs(d2 - d1) > 1e-6
    let mean[k] = w3 - d2*d2/(d2 - d1)
  else
    let mean[k] = w3
  end
  let common[k] = c3
  let supply[k] = -i3*1e6
  let mk = mean[k]
  echo "point $&ph deg: $&mk V (cm $&c3)"
  let k = k + 1
end

* zero crossing nearest quadrature
let spacing = 360/npts
let best = 0
let dist = 1000
let k = 0
while k < npts - 1
  if mean[k]*mean[k+1] le 0
    let zk = phase[k] + spacing*mean[k]/(mean[k] - mean[k+1])
    if abs(zk - 90) < dist
      let dist = abs(zk - 90)
      let best = k
      let zero = zk
    end
  end
  let k = k + 1
end
let slope = (mean[best+1] - mean[best])/(spacing*pi/180)
let kq = npts/4
let peak = vecmax(abs(mean))
let cmq = common[kq]
let idd = supply[kq]
let kpd = abs(slope)
echo "kpd_v_rad = $&kpd"
echo "slope_v_rad = $&slope"
echo "zero_deg = $&zero"
echo "peak_v = $&peak"
echo "cm_v = $&cmq"
echo "supply_ua = $&idd"

* powered down
* The filter takes about a microsecond to lose the charge of the last point, so
* its rest level comes from the operating point and the draw from a transient.
alter Ibias dc = 0
tran 1p 20n 0 10p
meas tran off_i avg i(Vpd) from=10n to=20n > /dev/null
let off_ua = -off_i*1e6
echo "off_supply_ua = $&off_ua"
op
let off_pd = min(v(pd_p), v(pd_n))
echo "off_pd_v = $&off_pd"
.endc
.end
