Fatrill model bench: detector curve, filter, amplifier and VCO
* ==============================================================================
* blocks.sp   Loop block vectors for the model's parameters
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
.csparam tper  = {per}
.csparam nbeat = {nbeat}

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
Cwop   osc_p  0  11f   $ wire estimate
Cwon   osc_n  0  11f   $ wire estimate
Cwcp   vc_p   0  5f    $ wire estimate
Cwcn   vc_n   0  5f    $ wire estimate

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
Cwrp   ref_p  0  9f    $ wire estimate
Cwrn   ref_n  0  9f    $ wire estimate
Cwvp   vco_p  0  11f   $ wire estimate
Cwvn   vco_n  0  11f   $ wire estimate

.save v(pd_p) v(pd_n) v(vc_p) v(vc_n) v(xvco.g_fast) v(xvco.g_slow)
.save v(osc_p) v(osc_n) v(ref_p) v(ref_n) v(vco_p) v(vco_n) i(Vhp) i(Vhn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tstop = 40n + (nbeat + 2)*tper
let keep = vector(2)

* ------------------------------------------------------------------------------
* Small-signal chain
* ------------------------------------------------------------------------------
op
let keep[0] = (v(pd_p) + v(pd_n))/2
ac dec 25 1e4 2e10
let freq = real(frequency)
let filter_ohm = mag(v(pd_p) - v(pd_n))/2e-6
let amp_gain = mag((v(vc_p) - v(vc_n))/(v(pd_p) - v(pd_n)))
let control_gain = mag((v(xvco.g_fast) - v(xvco.g_slow))/(v(vc_p) - v(vc_n)))
wrdata ac.dat freq filter_ohm amp_gain control_gain

* ------------------------------------------------------------------------------
* Tuning
* ------------------------------------------------------------------------------
* A dc test current of 80 nA moves the control by about 0.1 V either way.
* The bias is up by 30 ns; the vectors from 40 ns are written.
alterparam idiff = 80n
reset
alter Vddc dc = 0
tran 10p 57n 40n 10p
let osc = v(osc_p) - v(osc_n)
let control = v(vc_p) - v(vc_n)
wrdata tune_up.dat osc control
alterparam idiff = -80n
reset
alter Vddc dc = 0
tran 10p 57n 40n 10p
let osc = v(osc_p) - v(osc_n)
let control = v(vc_p) - v(vc_n)
wrdata tune_down.dat osc control

* ------------------------------------------------------------------------------
* Detector curve
* ------------------------------------------------------------------------------
* The current is written from 38 ns, once the bias has settled.
alterparam idiff = 0
let hold_v = keep[0]
alterparam hold = $&hold_v
reset
alter Vdda dc = 0
tran 5p $&tstop 38n 10p
let ref = v(ref_p) - v(ref_n)
let vco = v(vco_p) - v(vco_n)
let detector_a = i(Vhp) - i(Vhn)
wrdata curve.dat ref vco detector_a
echo "blocks_done = 1"
.endc
.end
