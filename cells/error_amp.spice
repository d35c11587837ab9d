* ==============================================================================
* error_amp.spice   Error amplifier driving the VCO fine control
* ==============================================================================
.subckt error_amp vdd vss nbias in_p in_n out_p out_n

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
XMin1 out_n in_p  tail  vss  sky130_fd_pr__nfet_01v8 w=24   l=0.3  ad=6.96 as=6.96 pd=48.58 ps=48.58  $ gm 2.3 mS at 160 uA
XMin2 out_p in_n  tail  vss  sky130_fd_pr__nfet_01v8 w=24   l=0.3  ad=6.96 as=6.96 pd=48.58 ps=48.58  $ gm 2.3 mS at 160 uA
XMt   tail  tgate vss   vss  sky130_fd_pr__nfet_01v8 w=27   l=1    ad=7.83 as=7.83 pd=54.58 ps=54.58  $ 315 uA tail
XRtg  nbias tgate vss   sky130_fd_pr__res_high_po w=0.35 l=19  $ 20 kohm, holds the tail back at wake

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The PMOS sources carry part of the pair current, so the resistors can be
* sized for the gain alone and still hold the outputs at vdd-0.5 V, where
* the VCO's control pair and its tails stay saturated at ss_cold.
XRp   vdd   out_p vss   sky130_fd_pr__res_high_po w=1 l=17.92  $ 6.2 kohm, gain 10
XRn   vdd   out_n vss   sky130_fd_pr__res_high_po w=1 l=17.92  $ 6.2 kohm, gain 10
XMb1  out_p pgate vdd   vdd  sky130_fd_pr__pfet_01v8 w=19.9 l=0.25 ad=5.77 as=5.77 pd=40.4 ps=40.4  $ 72 uA, 3.6 x reference, keeps the outputs above 1 V at 1.62 V
XMb2  out_n pgate vdd   vdd  sky130_fd_pr__pfet_01v8 w=19.9 l=0.25 ad=5.77 as=5.77 pd=40.4 ps=40.4  $ 72 uA, 3.6 x reference, matches XMb1

* ------------------------------------------------------------------------------
* PMOS reference
* ------------------------------------------------------------------------------
* The reference current comes off nbias, so pgate rises to vdd and the
* sources stop when the tail is off.
XMpd  pgate pgate vdd   vdd  sky130_fd_pr__pfet_01v8 w=9    l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ diode for 40 uA
XMr   pgate nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 40 uA reference

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwp   out_p vss  3f   $ wire estimate
Cwn   out_n vss  3f   $ wire estimate
Cwt   tail  vss  2f   $ wire estimate
.ends error_amp
