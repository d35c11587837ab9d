Fatrill power-down bench, analog blocks only
* ==============================================================================
* sleep.sp   Supply current with en low and the bench clock held
* ==============================================================================
* The lock detector runs here as RTL, which draws nothing from vdd. Ilogic
* draws the routed netlist's leakage at the fast hot Liberty file, written by
* the flow script, so that idle_ua holds it.
.include cells/xor_pd.spice
.include rtl/lockdet_cosim.spice
.include cells/fatrill.spice
.include flow/lockdet_leakage.spice

.param fref   = 1.2e9
.param period = {1/fref}
.param tedge  = 150p
.param bit1   = {floor(coarse/2)}
.param bit0   = {coarse - 2*floor(coarse/2)}

Vdd    vdd     0  {vdd}
Ven    en      0  0
Vc1    coarse1 0  {bit1*vdd}
Vc0    coarse0 0  {bit0*vdd}
Vbench clk_bench 0 0
Ilogic vdd     0  {lockdet_leakage_ua*1u}

* input clock keeps running, rail to rail
Vsrc   src     0  pulse(0 {vdd} 1n {tedge} {tedge} {period/2-tedge} {period})
Rsrc   src     clk_in 200

Xdut   vdd 0 clk_in en coarse1 coarse0 clk_bench out_p out_n ready fatrill
Cloadp out_p   0  100f
Cloadn out_n   0  100f

.save i(Vdd) v(en)
* input path nodes for the stress figure
.save v(clk_in) v(vdd) v(xdut.nbias) v(xdut.xshaper.in_a) v(xdut.xshaper.in_b)
.save v(xdut.xshaper.vbi) v(xdut.xshaper.src1) v(xdut.xshaper.lim1_p)
.save v(xdut.xshaper.lim1_n) v(xdut.xshaper.trim)
.tran 10p 200n 0 50p
.csparam logic_leakage_ua = {lockdet_leakage_ua}

.control
run
let idd = -i(Vdd)
meas tran iavg avg idd from=100n to=200n
let idle = iavg*1e6
echo "idle_ua = $&idle"
echo "logic_leakage_ua = $&logic_leakage_ua"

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
