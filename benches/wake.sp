Fatrill wake bench
* ==============================================================================
* wake.sp   Lock from enable, static error, step response, power
* ==============================================================================
.include cells/xor_pd.spice
.include rtl/lockdet_cosim.spice
.include cells/fatrill.spice

.param fref  = 1.2e9
.param full  = 0
.param tstop = 280n

* the input step falls mid-plateau, where both sources are high
.param period = {1/fref}
.param tedge  = 150p
.param tstep  = {1n + floor((tstop - 60n - 1n)/period)*period + period/4 + tedge/2}
.param bit1   = {floor(coarse/2)}
.param bit0   = {coarse - 2*floor(coarse/2)}
.csparam tstep = {tstep}
.csparam tstop = {tstop}
.csparam vsupply = {vdd}

* supplies and pins
Vdd    vdd     0  {vdd}
Ven    en      0  pwl(0 0 20n 0 20.1n {vdd})
Vc1    coarse1 0  {bit1*vdd}
Vc0    coarse0 0  {bit0*vdd}
Vbench bench_s 0  pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
Rbench bench_s clk_bench 50

* input clock, 0.6 V peak-to-peak about mid-supply or rail to rail (full),
* 200 ohm source
.param low   = {full > 0.5 ? 0 : vdd/2-0.3}
.param high  = {full > 0.5 ? vdd : vdd/2+0.3}
Vsa    src_a   0  pulse({low} {high} 1n {tedge} {tedge} {period/2-tedge} {period})
Vsb    src_b   0  pulse({low} {high} {1n+50p} {tedge} {tedge} {period/2-tedge} {period})
Bsrc   src     0  V = time < {tstep} ? v(src_a) : v(src_b)
Rsrc   src     clk_in 200

* device under test and its load
Xdut   vdd 0 clk_in en coarse1 coarse0 clk_bench out_p out_n ready fatrill
Cloadp out_p   0  100f
Cloadn out_n   0  100f

.save v(src) v(en) v(ready) v(out_p) v(out_n) i(Vdd)
.save v(xdut.ref_p) v(xdut.ref_n) v(xdut.vco_p) v(xdut.vco_n)
* input path nodes for the stress figure
.save v(clk_in) v(vdd) v(xdut.nbias) v(xdut.xshaper.in_a) v(xdut.xshaper.in_b)
.save v(xdut.xshaper.vbi) v(xdut.xshaper.src1) v(xdut.xshaper.lim1_p)
.save v(xdut.xshaper.lim1_n) v(xdut.xshaper.trim)
* KLU is faster on this size of circuit. XSPICE would cut trtol to 1 for the
* lock detector's bridges, so the analog default is restored; the 20 ps
* ceiling keeps every 150 ps edge at eight points or more.
.option klu
.tran 20p {tstop} 0 20p

.control
set xtrtol=7
run
let ref_p = v(xdut.ref_p)
let ref_n = v(xdut.ref_n)
let vco_p = v(xdut.vco_p)
let vco_n = v(xdut.vco_n)
let src = v(src)
let en = v(en)
let ready = v(ready)
let step_at = 0*time + tstep
set wr_singlescale
set wr_vecnames
wrdata wake.dat src ref_p ref_n vco_p vco_n en ready step_at

let start = tstep - 40n
let supply = -i(Vdd)*vsupply
let swing = v(out_p) - v(out_n)
meas tran pavg avg supply from=$&start to=$&tstep
meas tran smax max swing from=$&start to=$&tstep
meas tran smin min swing from=$&start to=$&tstep
let power = pavg*1e3
let swingpp = (smax - smin)*1e3
echo "power_mw = $&power"
echo "swing_mv = $&swingpp"

* input path stress, largest voltage between two terminals of its devices
let sv = abs(v(clk_in)-v(xdut.xshaper.in_a))
let dv = abs(v(xdut.xshaper.in_a))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.vbi)-v(xdut.xshaper.in_a))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.lim1_n)-v(xdut.xshaper.in_a))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.in_a)-v(xdut.xshaper.src1))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.lim1_n)-v(xdut.xshaper.src1))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.lim1_p)-v(xdut.xshaper.in_b))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.in_b)-v(xdut.xshaper.src1))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.lim1_p)-v(xdut.xshaper.src1))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.lim1_p))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.lim1_n))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.in_b))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.src1)-v(xdut.nbias))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(xdut.xshaper.trim)-v(xdut.xshaper.in_b))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(vdd)-v(xdut.xshaper.trim))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(en)-v(xdut.xshaper.trim))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(en)-v(xdut.xshaper.vbi))
let sv = (sv+dv+abs(sv-dv))/2
let dv = abs(v(vdd)-v(xdut.xshaper.in_a))
let sv = (sv+dv+abs(sv-dv))/2
let stress_v = vecmax(sv)
echo "stress_v = $&stress_v"
.endc
.end
