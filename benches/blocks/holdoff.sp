holdoff: lock latch, level converter and lock detector in a row
* ==============================================================================
* holdoff.sp   Lock indicator hold-off after one bad sample
* ==============================================================================
.include rtl/lockdet_cosim.spice

.param per   = {1/1.2g}
.param edge  = 150p
.param rsrc  = 300
.param high  = {vdd-vdd/6}
.param low   = {vdd-vdd/3}
.param swing = {high-low}
.param start = 1n
.param bad   = {start+180*per}
.param stop  = 240n

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Ven      en       0  pwl(0 0 20n 0 20.1n {vdd})
Xbias    vdd      0  en nbias bias

Vbench   bench_s  0  pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
Rbench   bench_s  clk_bench 50

* ------------------------------------------------------------------------------
* Shaped input and VCO
* ------------------------------------------------------------------------------
* d is inverted for exactly one period from bad on. The correction source
* cancels that period's rising edge, turns its falling edge into a rising
* one and cancels the next rising edge.
Vdp      dp_s     dp_c   pulse({low} {high} {start} {edge} {edge} {per/2-edge} {per})
Vdpc     dp_c     0      pwl(0 0 {bad} 0 {bad+edge} {-swing} {bad+per/2} {-swing}
+                            {bad+per/2+edge} {swing} {bad+per} {swing} {bad+per+edge} 0)
Vdn      dn_s     dn_c   pulse({high} {low} {start} {edge} {edge} {per/2-edge} {per})
Vdnc     dn_c     0      pwl(0 0 {bad} 0 {bad+edge} {swing} {bad+per/2} {swing}
+                            {bad+per/2+edge} {-swing} {bad+per} {-swing} {bad+per+edge} 0)
Rdp      dp_s     d_p    {rsrc}
Rdn      dn_s     d_n    {rsrc}

* Quadrature, so ref is high on the rising edge of clk
Vcp      cp_s     0      pulse({low} {high} {start+per/4} {edge} {edge} {per/2-edge} {per})
Vcn      cn_s     0      pulse({high} {low} {start+per/4} {edge} {edge} {per/2-edge} {per})
Rcp      cp_s     clk_p  {rsrc}
Rcn      cn_s     clk_n  {rsrc}

* ------------------------------------------------------------------------------
* Lock detector chain
* ------------------------------------------------------------------------------
Xlatch   vdd 0 nbias en d_p d_n clk_p clk_n q_p q_n f_p f_n lock_latch
Xconv    vdd 0 nbias en q_p q_n f_p f_n lock_ind level_conv
Xdet     vdd 0 en clk_bench lock_ind ready lockdet

.csparam vdd_v   = {vdd}
.csparam bad_t   = {bad}
.csparam sample  = {bad+per/4+edge/2}
.csparam stop_t  = {stop}

.control
set num_threads=1
save q_p q_n lock_ind ready
tran 10p $&stop_t 0 10p

* Normalised levels
let q_diff   = v(q_p)-v(q_n)
let lock_rel = v(lock_ind)/vdd_v
let ready_rel = v(ready)/vdd_v

* Reset while en is low
meas tran q_reset_max max q_diff from=1n to=19n
let q_reset_ok = 0
if q_reset_max < -0.1
  let q_reset_ok = 1
end

* Wake-up
meas tran ready_up when ready_rel=0.5 rise=1 td=20n
let first_ready_ns = (ready_up-20n)*1e9

* Bad sample
meas tran lock_back when lock_rel=0.5 rise=1 td=$&bad_t
let holdoff_ns = (lock_back-sample)*1e9

meas tran ready_min min ready_rel from=$&bad_t to=$&stop_t
let ready_low_ns = 0
let ready_cleared = ready_min lt 0.5
if ready_min < 0.5
  meas tran ready_fall when ready_rel=0.5 fall=1 td=$&bad_t
  meas tran ready_rise when ready_rel=0.5 rise=1 td=$&bad_t
  let ready_low_ns = (ready_rise-ready_fall)*1e9
end

echo "first_ready_ns = $&first_ready_ns"
echo "holdoff_ns = $&holdoff_ns"
echo "ready_low_ns = $&ready_low_ns"
echo "ready_cleared = $&ready_cleared"
echo "q_reset_ok = $&q_reset_ok"
.endc
.end
