amp_ac: error_amp gain, pole, output common mode and range
* ==============================================================================
* amp_ac.sp   Error amplifier between the filter and the VCO
* ==============================================================================
.include cells/xor_pd.spice

.param idiff = 0
.param vmid  = {vdd-0.45}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The operating point is the settled state with en high, because op takes the
* dc value of Ven. The amplifier has its own supply source.
Vdd   vdd    0  {vdd}
Vamp  vdd_a  0  {vdd}
Ven   en     0  dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
Xbias vdd 0 en nbias bias

* ------------------------------------------------------------------------------
* Detector and filter as the source
* ------------------------------------------------------------------------------
* Every detector input sits at the middle of the CML swing, so each filter node
* takes the mean current of quadrature. The test current goes in across the
* filter, which sets the source impedance of the amplifier.
Vin   in     0  {vmid}
Xpd   vdd 0 nbias in in in in pd_p pd_n xor_pd
Iinj  pd_p   pd_n  dc {idiff} ac 1u

* ------------------------------------------------------------------------------
* Amplifier loaded by the VCO
* ------------------------------------------------------------------------------
Xamp  vdd_a 0 nbias pd_p pd_n vc_p vc_n error_amp
Vc1   coarse1 0  0
Vc0   coarse0 0  {vdd}
Xvco  vdd 0 nbias en vc_p vc_n coarse1 coarse0 osc_p osc_n vco_core
Cop   osc_p  0  30f
Con   osc_n  0  30f

.control
set num_threads=1

* operating point
op
let out_cm = (v(vc_p) + v(vc_n))/2
let in_cm  = (v(pd_p) + v(pd_n))/2
let supply = -i(Vamp)*1e6
let nb     = v(nbias)
let pair_vds = v(xvco.ctl_a) - v(xvco.ctl_sa)
let tail_vds = v(xvco.ctl_sa)
echo "out_cm_v = $&out_cm"
echo "in_cm_v = $&in_cm"
echo "supply_ua = $&supply"
echo "nbias_v = $&nb"
echo "pair_vds_v = $&pair_vds"
echo "pair_tail_vds_v = $&tail_vds"

* gain and pole
ac dec 50 1e6 1e10
let gain_ac = mag((v(vc_p) - v(vc_n))/(v(pd_p) - v(pd_n)))
meas ac gain find gain_ac at=1e6 > /dev/null
let g3 = gain/sqrt(2)
meas ac pole when gain_ac=g3 > /dev/null
let pole_mhz = pole/1e6
echo "gain = $&gain"
echo "pole_mhz = $&pole_mhz"

* range where the incremental gain is down 20 %
dc Iinj -30u 30u 0.1u
let vin  = v(pd_p) - v(pd_n)
let vout = v(vc_p) - v(vc_n)
let slope = deriv(vout)/deriv(vin)
let centre = length(vout)/2
let g0 = slope[centre]
let k = centre
while (k lt length(vout) - 1) and (slope[k] gt 0.8*g0)
  let k = k + 1
end
let upper = abs(vout[k])
let k = centre
while (k gt 0) and (slope[k] gt 0.8*g0)
  let k = k - 1
end
let lower = abs(vout[k])
let range = min(upper, lower)
echo "range_v = $&range"

* powered down
alter Ven dc = 0
op
let off_out = min(v(vc_p), v(vc_n))
let off_supply = -i(Vamp)*1e6
echo "off_out_v = $&off_out"
echo "off_supply_ua = $&off_supply"
.endc
.end
