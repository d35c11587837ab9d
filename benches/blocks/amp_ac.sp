* amp_ac: error_amp gain, pole, output common mode and range
* ==============================================================================
* amp_ac.sp   Error amplifier small-signal and range
* ==============================================================================
.param vd = 0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The amplifier has its own supply source, so the bias diode's current is not
* counted in its draw.
Vdd   vdd    0      {vdd}
Vamp  vdd_a  0      {vdd}
Ibias vdd    nbias  10u
XMb   nbias  nbias  0  0  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Input from the detector
* ------------------------------------------------------------------------------
* The detector output looks like R2/2 at high frequency, so the inputs are
* driven through 400 ohm at its common mode of vdd-0.3 V.
Vcm   cm     0      {vdd-0.3}
Vdiff diff   0      dc 0 ac 1
Ep    src_p  cm     diff 0  0.5
En    src_n  cm     diff 0 -0.5
Rp    src_p  in_p   400
Rn    src_n  in_n   400

* ------------------------------------------------------------------------------
* Amplifier and VCO control load
* ------------------------------------------------------------------------------
Xamp  vdd_a 0 nbias in_p in_n out_p out_n error_amp
Cvco_p out_p 0 20f   $ VCO fine-control input estimate
Cvco_n out_n 0 20f   $ VCO fine-control input estimate

.control
set num_threads=1

* operating point
op
let out_cm = (v(out_p) + v(out_n))/2
let supply = -i(Vamp)*1e6
echo "out_cm_v = $&out_cm"
echo "supply_ua = $&supply"

* gain and pole
ac dec 50 1e6 1e10
let gain_ac = mag(v(out_p) - v(out_n))
meas ac gain find gain_ac at=1e6 > /dev/null
let g3 = gain/sqrt(2)
meas ac pole when gain_ac=g3 > /dev/null
let pole_mhz = pole/1e6
echo "gain = $&gain"
echo "pole_mhz = $&pole_mhz"

* range where the incremental gain is down 20 %
dc Vdiff -0.2 0.2 1m
let vout = v(out_p) - v(out_n)
let slope = deriv(vout)
let centre = length(vout)/2
let g0 = slope[centre]
let k = centre
while (k < length(vout) - 1) and (slope[k] > 0.8*g0)
  let k = k + 1
end
let upper = vout[k]
let k = centre
while (k > 0) and (slope[k] > 0.8*g0)
  let k = k - 1
end
let lower = -vout[k]
let range = min(upper, lower)
echo "range_v = $&range"

* powered down
alter Ibias dc = 0
op
let off_out = min(v(out_p), v(out_n))
let off_supply = -i(Vamp)*1e6
echo "off_out_v = $&off_out"
echo "off_supply_ua = $&off_supply"
.endc
.end
