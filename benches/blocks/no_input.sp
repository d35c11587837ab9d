no_input: lock indicator with the shaped input stuck
* ==============================================================================
* no_input.sp   Ready must stay low while the shaped input is static
* ==============================================================================
.include rtl/lockdet_cosim.spice

.param per   = {1/1.2g}
.param edge  = 150p
.param rsrc  = 300
.param high  = {vdd-0.3}
.param low   = {vdd-0.6}
.param mid   = {(high+low)/2}
.param half  = {(high-low)/2}
.param stop  = 300n

* supply, enable and bias
Vdd      vdd      0  {vdd}
Ven      en       0  pwl(0 0 20n 0 20.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd})
Ibias    vdd      nbias  pwl(0 0 20n 0 20.1n 10u 150n 10u 150.1n 0 170n 0 170.1n 10u)
XMbias   nbias    nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vbench   bench_s  0  pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
Rbench   bench_s  clk_bench 50

* shaped input held high, then low after a power-down; VCO free-running
Vdp      dp_s     0  pwl(0 {mid+half} 160n {mid+half} 160.1n {mid-half})
Vdn      dn_s     0  pwl(0 {mid-half} 160n {mid-half} 160.1n {mid+half})
Rdp      dp_s     d_p    {rsrc}
Rdn      dn_s     d_n    {rsrc}
Vcp      cp_s     0      pulse({low} {high} 1n {edge} {edge} {per/2-edge} {per})
Vcn      cn_s     0      pulse({high} {low} 1n {edge} {edge} {per/2-edge} {per})
Rcp      cp_s     clk_p  {rsrc}
Rcn      cn_s     clk_n  {rsrc}

Xlatch   vdd 0 nbias en d_p d_n clk_p clk_n q_p q_n f_p f_n lock_latch
Xconv    vdd 0 nbias en q_p q_n f_p f_n lock_ind level_conv
Xdet     vdd 0 en clk_bench lock_ind ready lockdet

.csparam vdd_v  = {vdd}
.csparam stop_t = {stop}
.option klu

* The co-simulation cannot be reset, so both cases share one run.
.control
set xtrtol=7
save lock_ind ready
tran 20p $&stop_t 0 20p
meas tran high_lock max v(lock_ind) from=20n to=150n
meas tran high_ready max v(ready) from=20n to=150n
meas tran low_lock max v(lock_ind) from=170n to=$&stop_t
meas tran low_ready max v(ready) from=170n to=$&stop_t

let ready_stuck_high = high_ready gt vdd_v/2
let ready_stuck_low = low_ready gt vdd_v/2
let lock_stuck_high = high_lock gt vdd_v/2
let lock_stuck_low = low_lock gt vdd_v/2
echo "ready_stuck_high = $&ready_stuck_high"
echo "ready_stuck_low = $&ready_stuck_low"
echo "lock_ind_stuck_high = $&lock_stuck_high"
echo "lock_ind_stuck_low = $&lock_stuck_low"
.endc
.end
