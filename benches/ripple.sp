Fatrill supply ripple bench
* ==============================================================================
* ripple.sp   Output TIE against the input under supply ripple
* ==============================================================================
.include cells/xor_pd.spice
.include rtl/lockdet_cosim.spice
.include cells/fatrill.spice

.param fref  = 1.2e9
.param tstop = 300n
.param period = {1/fref}
.param tedge  = 150p
.param bit1   = {floor(coarse/2)}
.param bit0   = {coarse - 2*floor(coarse/2)}

* 30 mV peak-to-peak, 25 MHz trapezoid with 1 ns edges, through 1 ohm
Vdd    supply  0  pulse({vdd-0.015} {vdd+0.015} 0 1n 1n 19n 40n)
Rdd    supply  vdd 1

Ven    en      0  pwl(0 0 20n 0 20.1n {vdd})
Vc1    coarse1 0  {bit1*vdd}
Vc0    coarse0 0  {bit0*vdd}
Vbench bench_s 0  pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
Rbench bench_s clk_bench 50

* input clock, 0.6 V peak-to-peak about mid-supply, 200 ohm source
Vsrc   src     0  pulse({vdd/2-0.3} {vdd/2+0.3} 1n {tedge} {tedge} {period/2-tedge} {period})
Rsrc   src     clk_in 200

Xdut   vdd 0 clk_in en coarse1 coarse0 clk_bench out_p out_n ready fatrill
Cloadp out_p   0  100f
Cloadn out_n   0  100f

.save v(src) v(en) v(ready) v(out_p) v(out_n)
* KLU is faster on this size of circuit. XSPICE would cut trtol to 1 for the
* lock detector's bridges, so the analog default is restored; the 20 ps
* ceiling keeps every 150 ps edge at eight points or more.
.option klu
.tran 20p {tstop} 0 20p

.control
set xtrtol=7
run
let src = v(src)
let en = v(en)
let ready = v(ready)
let out_p = v(out_p)
let out_n = v(out_n)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat src out_p out_n en ready
.endc
.end
