Fatrill VCO core free-running bench
* ==============================================================================
* vco_free.sp   Free-running VCO: codes, tuning gain, control pole
* ==============================================================================
.include cells/xor_pd.spice

.param vin  = 0
.param code = {coarse}
.param vcm  = {vdd-0.35}
.csparam vdd = {vdd}
.csparam corner_code = {coarse}

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
* op takes the dc value of Ven, so the control pole is found with en high.
Vdd    vdd    0      {vdd}
Ven    en     0      dc {vdd} pwl(0 0 5n 0 5.1n {vdd})
Xbias  vdd 0 en nbias bias

* ------------------------------------------------------------------------------
* Fine control from the error amplifier
* ------------------------------------------------------------------------------
* The amplifier's inputs sit at the filter's common mode, so the control
* pair sees the real output level and source impedance.
Vip    in_p   0      dc {vcm+vin/2} ac 0.5
Vin    in_n   0      dc {vcm-vin/2} ac 0.5 180
Xamp   vdd 0 nbias in_p in_n vc_p vc_n error_amp

* coarse code
Vc1    coarse1 0     {floor(code/2)*vdd}
Vc0    coarse0 0     {(code-2*floor(code/2))*vdd}

* ------------------------------------------------------------------------------
* Core and its next stages
* ------------------------------------------------------------------------------
Xvco   vdd 0 nbias en vc_p vc_n coarse1 coarse0 out_p out_n vco_core
Vrp    ref_p  0      {vdd-0.3}
Vrn    ref_n  0      {vdd-0.6}
Xpd    vdd 0 nbias ref_p ref_n out_p out_n pd_p pd_n xor_pd
Xlatch vdd 0 nbias en ref_p ref_n out_p out_n q_p q_n f_p f_n lock_latch
Xbuf   vdd 0 nbias out_p out_n buf_p buf_n out_buffer
Cbufp  buf_p  0      100f
Cbufn  buf_n  0      100f
Cwp    out_p  0      5f   $ wire estimate
Cwn    out_n  0      5f   $ wire estimate

.save v(out_p) v(out_n) v(vc_p) v(vc_n) v(xvco.sense)
.option klu
.tran 10p 75n 0 10p

.control
set num_threads=1

* Results live in the constant plot, because every run makes a new plot.
* The bias settles up to 40 ns after en rises at 5 ns. Periods read from
* 45 ns came out 0.2 % slow at ss_cold, so eight periods are read from 60 ns.
let freqs = vector(4)
let tune  = vector(4)
let drive = vector(4)
let drive[0] = 0.01
let drive[1] = -0.01
let drive[2] = 0.2
let drive[3] = -0.2
let k = 0
while k lt 4
  alterparam code = $&k
  alterparam vin = 0
  reset
  run
  let vd = v(out_p)-v(out_n)
  meas tran ta when vd=0 rise=1 td=60n > /dev/null
  meas tran tb when vd=0 rise=9 td=60n > /dev/null
  let freqs[k] = 8/(tb-ta)/1e9
  let fk = freqs[k]
  echo "f_ghz_code$&k = $&fk"
  if k eq corner_code
    meas tran vmax max vd from=60n to=75n > /dev/null
    meas tran vmin min vd from=60n to=75n > /dev/null
    let swing_mv = (vmax-vmin)*1000
    let v90 = 0.9*vmax
    meas tran tstart when vd=v90 rise=1 td=5n > /dev/null
    let start_ns = tstart*1e9-5
    meas tran vsense find v(xvco.sense) at=59n > /dev/null
    echo "swing_mv = $&swing_mv"
    echo "kick_sense_v = $&vsense"
    echo "start_ns = $&start_ns"
  end
  let k = k + 1
end
let fc = freqs[corner_code]
echo "f_ghz = $&fc"

* tuning gain about the centre against the measured control voltage, then the
* fine range with the amplifier driven to its limits
alterparam code = $&corner_code
let k = 0
while k lt 4
  let dk = drive[k]
  alterparam vin = $&dk
  reset
  run
  let vd = v(out_p)-v(out_n)
  meas tran ta when vd=0 rise=1 td=60n > /dev/null
  meas tran tb when vd=0 rise=9 td=60n > /dev/null
  let tune[k] = 8/(tb-ta)
  if k lt 2
    let vcd = v(vc_p)-v(vc_n)
    meas tran vck avg vcd from=60n to=75n > /dev/null
    let drive[k] = vck
  end
  let k = k + 1
end
let kvco = (tune[0] - tune[1])/(drive[0] - drive[1])/1e6
let f_hi = tune[2]/1e9
let f_lo = tune[3]/1e9
echo "kvco_mhz_per_v = $&kvco"
echo "f_hi_ghz = $&f_hi"
echo "f_lo_ghz = $&f_lo"

* control pole from the control pins to the tail gates
alterparam vin = 0
reset
save all
op
let ctl_cm = (v(vc_p)+v(vc_n))/2
let pair_vds = min(v(xvco.ctl_a)-v(xvco.ctl_sa), v(xvco.ctl_b)-v(xvco.ctl_sb))
echo "ctl_cm_v = $&ctl_cm"
echo "pair_vds_v = $&pair_vds"
ac dec 40 1e6 2e10
let hg = mag((v(xvco.g_fast)-v(xvco.g_slow))/(v(vc_p)-v(vc_n)))
meas ac h0 find hg at=1e6 > /dev/null
let h3 = h0/sqrt(2)
meas ac fp when hg=h3 > /dev/null
let ctl_pole_mhz = fp/1e6
echo "ctl_pole_mhz = $&ctl_pole_mhz"
.endc
.end
