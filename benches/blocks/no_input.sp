no_input: lock indicator with the shaped input stuck or the VCO stopped
* ==============================================================================
* no_input.sp   Ready must stay low without a good sample
* ==============================================================================
.include rtl/lockdet_cosim.spice

.param per   = {1/1.2g}
.param edge  = 150p
.param rsrc  = 300
.param high  = {vdd-vdd/6}
.param low   = {vdd-vdd/3}
.param mid   = {(high+low)/2}
.param half  = {(high-low)/2}
.param stop  = 450n

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
* Three cases share one run, each after a power-down: shaped input held
* high (20 to 150 ns), held low (170 to 300 ns), and both clocks running
* with the VCO stopped (320 to 450 ns). The co-simulation cannot be reset.
Vdd      vdd      0  {vdd}
Ven      en       0  pwl(0 0 20n 0 20.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd}
+                        300n {vdd} 300.1n 0 320n 0 320.1n {vdd})
Xbias    vdd      0  en nbias bias
Vbench   bench_s  0  pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
Rbench   bench_s  clk_bench 50

* ------------------------------------------------------------------------------
* Shaped input and VCO
* ------------------------------------------------------------------------------
* The input stands still until 310 ns and then runs. The VCO runs 371
* periods, to about 310 ns, and then stops with clk_p low.
Vdp      dp_s     dp_c   pwl(0 {mid+half} 160n {mid+half} 160.1n {mid-half})
Vdpr     dp_c     0      pulse(0 {2*half} 310n {edge} {edge} {per/2-edge} {per})
Vdn      dn_s     dn_c   pwl(0 {mid-half} 160n {mid-half} 160.1n {mid+half})
Vdnr     dn_c     0      pulse(0 {-2*half} 310n {edge} {edge} {per/2-edge} {per})
Rdp      dp_s     d_p    {rsrc}
Rdn      dn_s     d_n    {rsrc}
Vcp      cp_s     0      pulse({low} {high} 1n {edge} {edge} {per/2-edge} {per} 371)
Vcn      cn_s     0      pulse({high} {low} 1n {edge} {edge} {per/2-edge} {per} 371)
Rcp      cp_s     clk_p  {rsrc}
Rcn      cn_s     clk_n  {rsrc}

* ------------------------------------------------------------------------------
* Lock indicator
* ------------------------------------------------------------------------------
Xlatch   vdd 0 nbias en d_p d_n clk_p clk_n q_p q_n f_p f_n lock_latch
Xconv    vdd 0 nbias en q_p q_n f_p f_n lock_ind level_conv
Xdet     vdd 0 en clk_bench lock_ind ready lockdet

.csparam vdd_v  = {vdd}
.csparam stop_t = {stop}
.option klu

.control
set xtrtol=7
save lock_ind ready
tran 20p $&stop_t 0 20p
meas tran high_lock max v(lock_ind) from=20n to=150n
meas tran high_ready max v(ready) from=20n to=150n
meas tran low_lock max v(lock_ind) from=170n to=300n
meas tran low_ready max v(ready) from=170n to=300n
meas tran still_lock max v(lock_ind) from=320n to=$&stop_t
meas tran still_ready max v(ready) from=320n to=$&stop_t

let ready_stuck_high = high_ready gt vdd_v/2
let ready_stuck_low = low_ready gt vdd_v/2
let lock_stuck_high = high_lock gt vdd_v/2
let lock_stuck_low = low_lock gt vdd_v/2
let lock_no_clock = still_lock gt vdd_v/2
let ready_no_clock = still_ready gt vdd_v/2
echo "ready_stuck_high = $&ready_stuck_high"
echo "ready_stuck_low = $&ready_stuck_low"
echo "lock_ind_stuck_high = $&lock_stuck_high"
echo "lock_ind_stuck_low = $&lock_stuck_low"
echo "lock_ind_no_clock = $&lock_no_clock"
echo "ready_no_clock = $&ready_no_clock"
.endc
.end
