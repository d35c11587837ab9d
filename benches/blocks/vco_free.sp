Fatrill VCO core free-running bench
* ==============================================================================
* vco_free.sp   Free-running VCO core: frequency, start, swing, gain
* ==============================================================================
.param vdiff = 0
.csparam vdd = {vdd}

* supply and enable
Vdd    vdd    0      {vdd}
Ven    en     0      pwl(0 0 5n 0 5.15n {vdd})

* tail bias
* The reference is stepped with en. It drives 320 uA into a diode of the same
* density as the bias cell's driver, so nbias rises in about 1 ns.
Ibias  vdd    nbias  pwl(0 0 5n 0 5.15n 320u)
XMbias nbias  nbias  0      0    sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* fine control, common mode at vdd-0.45 V
Vcp    vcp_s  0      {vdd-0.45+vdiff/2}
Rcp    vcp_s  vc_p   100
Vcn    vcn_s  0      {vdd-0.45-vdiff/2}
Rcn    vcn_s  vc_n   100

* coarse code
Vc1    coarse1 0     {floor(coarse/2)*vdd}
Vc0    coarse0 0     {(coarse-2*floor(coarse/2))*vdd}

* core with estimated loads of its next stages
Xvco   vdd 0 nbias en vc_p vc_n coarse1 coarse0 out_p out_n vco_core
Clp    out_p  0      30f
Cln    out_n  0      30f

.save v(out_p) v(out_n) i(Vdd)
.tran 10p 52n 0 10p

.control
* centre
run
let vd = v(out_p)-v(out_n)
meas tran ta when vd=0 rise=1 td=30n
meas tran tb when vd=0 rise=13 td=30n
let f_ghz = 12/(tb-ta)/1e9
meas tran vmax max vd from=30n to=45n
meas tran vmin min vd from=30n to=45n
let swing_mv = (vmax-vmin)*1000
let v90 = 0.9*vmax
meas tran tstart when vd=v90 rise=1 td=5n
let start_ns = tstart*1e9-5
meas tran idd avg i(Vdd) from=30n to=45n
let idd_ma = -idd*1000

set f_ghz = "$&f_ghz"
set start_ns = "$&start_ns"
set swing_mv = "$&swing_mv"
set idd_ma = "$&idd_ma"

* control swept by reruns
alterparam vdiff = -0.5
reset
run
let vd = v(out_p)-v(out_n)
meas tran ta when vd=0 rise=1 td=30n
meas tran tb when vd=0 rise=13 td=30n
let f = 12/(tb-ta)/1e9
set f_lo = "$&f"

alterparam vdiff = 0.5
reset
run
let vd = v(out_p)-v(out_n)
meas tran ta when vd=0 rise=1 td=30n
meas tran tb when vd=0 rise=13 td=30n
let f = 12/(tb-ta)/1e9
set f_hi = "$&f"

alterparam vdiff = -0.1
reset
run
let vd = v(out_p)-v(out_n)
meas tran ta when vd=0 rise=1 td=30n
meas tran tb when vd=0 rise=13 td=30n
let f = 12/(tb-ta)/1e9
set f_dn = "$&f"

alterparam vdiff = 0.1
reset
run
let vd = v(out_p)-v(out_n)
meas tran ta when vd=0 rise=1 td=30n
meas tran tb when vd=0 rise=13 td=30n
let f = 12/(tb-ta)/1e9
set f_up = "$&f"

let kvco = ($f_up - $f_dn)/0.2*1000
set kvco_mhz_v = "$&kvco"

echo "f_ghz = $f_ghz"
echo "start_ns = $start_ns"
echo "swing_mv = $swing_mv"
echo "f_lo_ghz = $f_lo"
echo "f_hi_ghz = $f_hi"
echo "kvco_mhz_v = $kvco_mhz_v"
echo "idd_ma = $idd_ma"
.endc
.end
