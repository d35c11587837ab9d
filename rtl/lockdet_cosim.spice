* ==============================================================================
* lockdet_cosim.spice   Lock detector RTL under d_cosim
* ==============================================================================
.subckt lockdet vdd vss en clk_bench lock_ind ready

* Bridges
* Every delay is set because XSPICE would otherwise add 1 ns to each.
.model lockdet_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+                             rise_delay=1p fall_delay=1p)
.model lockdet_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                             input_load=1f t_rise=50p t_fall=50p)
.model lockdet_rtl d_cosim(simulation="ivlng" delay=10p
+                          sim_args=["$ROOT/build/rtl/lockdet.vvp"])

Aclk     [%vd clk_bench vss] [clk_d]      lockdet_adc
Aen      [%vd en vss]        [en_d]       lockdet_adc
Alock    [%vd lock_ind vss]  [lock_ind_d] lockdet_adc

Artl     [clk_d en_d lock_ind_d] [ready_d] lockdet_rtl

Aready   [ready_d] [%vd ready_ideal vss] lockdet_dac
Rready   ready_ideal ready 1k
Cready   ready vss 5f
.ends
