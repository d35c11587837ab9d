Fatrill model bench: hold-off of the lock indicator
* ==============================================================================
* holdoff.sp   Lock latch and level converter after one bad sample
* ==============================================================================

.param per   = {1/1.2g}
.param edge  = 150p
.param rsrc  = 300
.param high  = {vdd-vdd/6}
.param low   = {vdd-vdd/3}
.param swing = {high-low}
.param start = 1n
.param bad   = {start+132*per}
.param stop  = 140n
.csparam bad_s  = {bad}
.csparam per_s  = {per}
.csparam edge_s = {edge}
.csparam stop_s = {stop}

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Ven      en       0  pwl(0 0 20n 0 20.1n {vdd})
Xbias    vdd      0  en nbias bias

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
* Lock indicator
* ------------------------------------------------------------------------------
Xlatch   vdd 0 nbias en d_p d_n clk_p clk_n q_p q_n f_p f_n lock_latch
Xconv    vdd 0 nbias en q_p q_n f_p f_n lock_ind level_conv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save lock_ind en
tran 10p $&stop_s 0 10p
let lock_ind = v(lock_ind)
let en = v(en)
let bad_sample = 0*time + bad_s + per_s/4 + edge_s/2
wrdata holdoff.dat lock_ind en bad_sample
echo "holdoff_done = 1"
.endc
.end
