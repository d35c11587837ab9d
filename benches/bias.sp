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

* Loop probe
* Tones of current go into rdrain, between the replica tail's drain and the
* cascode's source. The running copy starts the transient at its operating
* point and the tones start at tinj. The loop crosses over near 40 MHz, so
* it has settled 30 ns later, and the loop gain is read from twin to tstop,
* an exact number of periods of fbase. Iprb is the same probe at DC, swept
* for the loop's DC gain.
.param fbase  = 6.25e6
.param iamp   = 0.1u
.param tinj   = 10n
.param twin   = 40n
.param tstop  = 200n
.csparam fbase = {fbase}
.csparam iamp = {iamp}
.csparam twin = {twin}
.csparam tstop = {tstop}
Binj   0      xrun.rdrain  I = time < {tinj} ? 0 :
+ {iamp}*( sin(2*pi*1*{fbase}*time+0.31) + sin(2*pi*2*{fbase}*time+1.26)
+ + sin(2*pi*3*{fbase}*time+2.83) + sin(2*pi*4*{fbase}*time+5.03)
+ + sin(2*pi*5*{fbase}*time+1.57) + sin(2*pi*6*{fbase}*time+4.71)
+ + sin(2*pi*7*{fbase}*time+0.94) + sin(2*pi*8*{fbase}*time+3.46)
+ + sin(2*pi*10*{fbase}*time+2.20) + sin(2*pi*12*{fbase}*time+5.65)
+ + sin(2*pi*14*{fbase}*time+4.08) + sin(2*pi*16*{fbase}*time+0.63) )
Iprb   0      xrun.rdrain  dc 0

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

.save i(vurlo) i(vurhi) i(vuelo) i(vuehi) i(vddo) v(nbias_rlo)
.save v(nbias) v(vrun) v(xrun.rep) v(xrun.rdrain) i(vunit) v(runit) i(vres) i(vrun)
.save @m.xrun.xmr.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
let fail = 0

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
let gds = @m.xrun.xmr.msky130_fd_pr__nfet_01v8[gds]
set nbias_v = "$&nbiasv"
set swing_v = "$&swing"
set unit_err = "$&unit_err"
set idd_ua = "$&idd"
set gds = "$&gds"

* ------------------------------------------------------------------------------
* DC loop gain
* ------------------------------------------------------------------------------
* The probe of the tones below stepped by 1 uA, corrected in the same way
dc Iprb -0.5u 0.5u 1u
let itail = @m.xrun.xmr.msky130_fd_pr__nfet_01v8[id]
let dia = itail[1] - itail[0]
let dib = 1u - dia
let ti0 = dia/dib
let zb0 = (v(xrun.rdrain)[1] - v(xrun.rdrain)[0])/dib
let loop_dc = (1 + ti0)/(1 + $gds*zb0) - 1
set loop_dc = "$&loop_dc"

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Each copy settles by 160 ns. The start-up time is the last instant outside
* 10 % of the copy's own final current, from the ramp start or the en edge.
tran 0.02n $&tstop 0 0.05n
let itail = @m.xrun.xmr.msky130_fd_pr__nfet_01v8[id]
linearize i(vurlo) i(vurhi) i(vuelo) i(vuehi) i(vddo) v(nbias_rlo) v(nbias) v(xrun.rdrain) itail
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
let op_gap = abs($nbias_v - nbias_tr)
echo "startup_ns = $&startup"
echo "ramp_low_ns = $&ramp_lo"
echo "ramp_high_ns = $&ramp_hi"
echo "enable_low_ns = $&en_lo"
echo "enable_high_ns = $&en_hi"
echo "iref_ua = $&iref"
echo "off_na = $&offna"

* ------------------------------------------------------------------------------
* Loop gain at the tones
* ------------------------------------------------------------------------------
* Middlebrook's current injection at rdrain. The tail XMr drives the node
* as a current source and the cascode takes the current in at about
* 2 kohm, so the tail's return current against the current into the cascode
* side (Ti) is already close to the loop gain. The tail sits near the edge
* of saturation, though, and its output conductance is 2 to 6 % of the
* cascode side's (probe_ratio_pct), which would read 0.8 to 2.4 degrees of
* margin too many. It is taken out with the tail's gds from the operating
* point: 1 + T = (1 + Ti)/(1 + gds*Zb), where Zb is the impedance of the
* cascode side. The kit's nfet reports its channel current only, so the
* node's capacitance counts with the cascode side.
let n0 = floor(twin/dt + 0.5)
let n1 = floor(tstop/dt + 0.5) - 1
let tw = time[n0,n1]
let iw = itail[n0,n1]
let vw = v(xrun.rdrain)[n0,n1]
let tone_gap = abs(mean(v(nbias)[n0,n1]) - $nbias_v)
compose harm values 1 2 3 4 5 6 7 8 10 12 14 16
compose phas values 0.31 1.26 2.83 5.03 1.57 4.71 0.94 3.46 2.20 5.65 4.08 0.63
let count = length(harm)
let mag_t = vector(count)
let deg_t = vector(count)
let mag_i = vector(count)
let deg_i = vector(count)
let ratio = vector(count)
let k = 0
while k < count
  let w = 2*pi*harm[k]*fbase
  let cw = cos(w*tw)
  let sw = sin(w*tw)
  let iz = 2*mean(iamp*sin(w*tw + phas[k])*cw) - j(2*mean(iamp*sin(w*tw + phas[k])*sw))
  let ia = 2*mean(iw*cw) - j(2*mean(iw*sw))
  let vd = 2*mean(vw*cw) - j(2*mean(vw*sw))
  let ib = iz - ia
  let ti = ia/ib
  let zb = vd/ib
  let loop = (1 + ti)/(1 + $gds*zb) - 1
  let mag_t[k] = mag(loop)
  let deg_t[k] = ph(loop)*180/pi
  let mag_i[k] = mag(ti)
  let deg_i[k] = ph(ti)*180/pi
  let ratio[k] = mag($gds*zb)*100
  let k = k + 1
end
print harm mag_t deg_t mag_i deg_i ratio

* unity-gain crossing, log-linear between the two tones around it
foreach kind t i
  let gain = mag_$kind
  let deg = deg_$kind
  let deg = deg - 360*(deg gt 0)
  let ugf_$kind = 0
  let pm_$kind = 0
  let k = 0
  while k < count - 1
    if gain[k] ge 1
      if gain[k+1] lt 1
        let x = ln(gain[k])/(ln(gain[k]) - ln(gain[k+1]))
        let ugf_$kind = harm[k]*fbase*(harm[k+1]/harm[k])^x/1e6
        let pm_$kind = 180 + deg[k] + x*(deg[k+1] - deg[k])
        let at_$kind = k + x
      end
    end
    let k = k + 1
  end
end
if ugf_t gt 0
  let k = floor(at_t)
  let ratio_u = ratio[k] + (at_t - k)*(ratio[k+1] - ratio[k])
end
if ugf_t eq 0
  echo "error: loop gain does not fall through 1 between the tones"
  let fail = 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if op_gap gt 0.01
  echo "error: operating point differs from the settled transient"
  let fail = 1
end
if tone_gap gt 0.01
  echo "error: the running copy is off its operating point under the tones"
  let fail = 1
end
if fail eq 0
  echo "loop_margin_deg = $&pm_t"
  echo "loop_ugf_mhz = $&ugf_t"
  echo "loop_dc_gain = $loop_dc"
  echo "loop_margin_ti_deg = $&pm_i"
  echo "probe_ratio_pct = $&ratio_u"
  echo "nbias_v = $nbias_v"
  echo "swing_v = $swing_v"
  echo "unit_error_pct = $unit_err"
  echo "idd_ua = $idd_ua"
end
.endc
.end
