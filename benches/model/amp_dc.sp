Fatrill model bench: error amplifier range
* ==============================================================================
* amp_dc.sp   Error amplifier transfer across its range
* ==============================================================================
.include cells/xor_pd.spice

.param vmid = {vdd-0.45}

* ------------------------------------------------------------------------------
* Supply, bias and filter
* ------------------------------------------------------------------------------
* The filter's detector inputs sit at the middle of the swing, so each node
* takes the mean current of quadrature, and the test current goes across it.
* At dc the amplifier's only load is the VCO control pair's gates.
Vdd    vdd    0  {vdd}
Ven    en     0  {vdd}
Xbias  vdd 0 en nbias bias
Vmid   mid    0  {vmid}
Xpd    vdd 0 nbias mid mid mid mid pd_p pd_n xor_pd
Idc    pd_p   pd_n  dc 0
Xamp   vdd 0 nbias pd_p pd_n vc_p vc_n error_amp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The test current spans about 0.4 V across the filter either way.
dc Idc -3u 3u 0.02u
let amp_in = v(pd_p) - v(pd_n)
let amp_out = v(vc_p) - v(vc_n)
wrdata dc.dat amp_in amp_out
echo "amp_dc_done = 1"
.endc
.end
