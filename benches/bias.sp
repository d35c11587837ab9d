Fatrill bias cell start-up, current and loop gain bench
* ==============================================================================
* bias.sp   Bias start-up from both rails, tail current and loop margin
* ==============================================================================

* ------------------------------------------------------------------------------
* Load on nbias
* ------------------------------------------------------------------------------
* The nbias gates in cells/*.spice add to about 720 um2 at l=1, with the
* shaper and the output buffer counted twice. The load's drain sits at vss,
* which gives the full oxide capacitance and so the lowest nbias pole.
.subckt nbias_load nbias vss
XMload vss    nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=720 l=1 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
Cw     nbias  vss    50f  $ wire estimate
.ends nbias_load

* unit mirror, drain near a ring tail's
.subckt unit_mirror nbias drain vss
XMu    drain  nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unit_mirror

* ------------------------------------------------------------------------------
* Running copy: operating point, current and loop gain
* ------------------------------------------------------------------------------
Vrun   vrun   0      {vdd}
Vdd    vdd    0      {vdd}
Ven    en     0      {vdd}
Vtail  tail   0      {0.3*vdd}
Xrun   vrun   0      en     nbias  bias
Xload  nbias  0      nbias_load
Vunit  tail   unit   0
Xunit  nbias  unit   0      unit_mirror

* AC current injected at the amplifier output, beside the cell's 0 V probe
Iinj   0      xrun.amp_out  dc 0 ac 0

* resistor unit of the ring load, for swing over R
Vres   runit  0      {vdd}
XRunit runit  0      0      sky130_fd_pr__res_high_po w=0.69 l=3.13

* ------------------------------------------------------------------------------
* Supply ramp with en high, amplifier output held at vss or vdd
* ------------------------------------------------------------------------------
* The supply ramps from 10 to 20 ns and the hold is released at 20 ns.
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vddr   vddr   0      pwl(0 0 10n 0 20n {vdd})
Vhr    hold_r 0      pwl(0 1 20n 1 20.1n 0)
Etr    tail_r 0      vddr   0    0.3

Xrlo   vddr   0      vddr   nbias_rlo  bias
Xlrlo  nbias_rlo  0  nbias_load
Vurlo  tail_r unit_rlo  0
Xurlo  nbias_rlo  unit_rlo  0  unit_mirror
Srlo   xrlo.amp_out  0     hold_r 0  hold

Xrhi   vddr   0      vddr   nbias_rhi  bias
Xlrhi  nbias_rhi  0  nbias_load
Vurhi  tail_r unit_rhi  0
Xurhi  nbias_rhi  unit_rhi  0  unit_mirror
Srhi   xrhi.amp_out  vddr  hold_r 0  hold

* ------------------------------------------------------------------------------
* en low from 20 to 60 ns, amplifier output held at vss or vdd
* ------------------------------------------------------------------------------
Vene   en_e   0      pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd})
Vhe    hold_e 0      pwl(0 0 20n 0 20.1n 1 60n 1 60.1n 0)

Xelo   vdd    0      en_e   nbias_elo  bias
Xlelo  nbias_elo  0  nbias_load
Vuelo  tail   unit_elo  0
Xuelo  nbias_elo  unit_elo  0  unit_mirror
Selo   xelo.amp_out  0     hold_e 0  hold

Xehi   vdd    0      en_e   nbias_ehi  bias
Xlehi  nbias_ehi  0  nbias_load
Vuehi  tail   unit_ehi  0
Xuehi  nbias_ehi  unit_ehi  0  unit_mirror
Sehi   xehi.amp_out  vdd   hold_e 0  hold

* ------------------------------------------------------------------------------
* Powered down
* ------------------------------------------------------------------------------
Vddo   vddo   0      {vdd}
Xoff   vddo   0      0      nbias_off  bias
Xloff  nbias_off  0  nbias_load

.control
set wr_singlescale
let fail = 0

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Each copy settles by 160 ns. The start-up time is the last instant outside
* 10 % of the copy's own final current, from the ramp start or the en edge.
tran 0.02n 200n 0 0.05n
linearize i(vurlo) i(vurhi) i(vuelo) i(vuehi) i(vddo) v(nbias_rlo)
let dt = time[1] - time[0]
let nfin = length(time) - 1
let nwin = floor(40n/dt)

let cases = vector(4)
let idx = 0
foreach name vurlo vurhi vuelo vuehi
  let iu = i($name)
  let ifin = mean(iu[nfin-nwin,nfin])
  let out = abs(iu - ifin) gt 0.1*abs(ifin)
  let tlast = vecmax(out*time)
  let tstart = 10n
  if idx gt 1
    let tstart = 60.1n
  end
  let cases[idx] = (tlast - tstart)*1e9
  if idx eq 0
    let iref = ifin*1e6
    let nbias_tr = mean(v(nbias_rlo)[nfin-nwin,nfin])
  end
  let idx = idx + 1
end
let startup = vecmax(cases)
let ramp_lo = cases[0]
let ramp_hi = cases[1]
let en_lo = cases[2]
let en_hi = cases[3]
let offna = -mean(i(vddo)[nfin-nwin,nfin])*1e9
set nbias_tr = "$&nbias_tr"
echo "startup_ns = $&startup"
echo "ramp_low_ns = $&ramp_lo"
echo "ramp_high_ns = $&ramp_hi"
echo "enable_low_ns = $&en_lo"
echo "enable_high_ns = $&en_hi"
echo "iref_ua = $&iref"
echo "off_na = $&offna"

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The loop gain is taken at this point, so it must match the settled
* transient's nbias within 10 mV.
op
let nbiasv = v(nbias)
let swing = (v(vrun) - v(xrun.rep))*10/12
let iunit = i(vunit)*1e6
let runit = -v(runit)/i(vres)
let ideal = v(vrun)/3/runit*(2/30)*1e6
let unit_err = (iunit/ideal - 1)*100
let idd = -i(vrun)*1e6
let op_gap = abs(nbiasv - $nbias_tr)
set nbias_v = "$&nbiasv"
set swing_v = "$&swing"
set unit_err = "$&unit_err"
set idd_ua = "$&idd"
set op_gap = "$&op_gap"

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------
* Tian's method at the probe between the amplifier and the driver gate.
alter @v.xrun.vloop[acmag]=1
ac dec 40 1k 10g
set vplot = $curplot
let vx1 = v(xrun.amp_out)
alter @v.xrun.vloop[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 10g
let ix2 = i(v.xrun.vloop)
let tv = -{$vplot}.vx1/({$vplot}.vx1 + 1)
let ti = -(1 + ix2)/ix2
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = cph(loop)*180/pi
let loop_dc = loop_mag[0]

let ugf = -1
let ph_u = 0
meas ac ugf when loop_mag=1 fall=1
meas ac ph_u find loop_ph at=ugf
if ugf gt 0
  let pm = 180 + ph_u
  let ugf_mhz = ugf/1e6
else
  echo "error: loop gain never falls through 1"
  let fail = 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $op_gap gt 0.01
  echo "error: operating point differs from the settled transient"
  let fail = 1
end
if fail eq 0
  echo "loop_margin_deg = $&pm"
  echo "loop_ugf_mhz = $&ugf_mhz"
  echo "loop_dc_gain = $&loop_dc"
  echo "nbias_v = $nbias_v"
  echo "swing_v = $swing_v"
  echo "unit_error_pct = $unit_err"
  echo "idd_ua = $idd_ua"
end
.endc
.end
