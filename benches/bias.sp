Fatrill reference start-up bench
* ==============================================================================
* bias.sp   Reference start-up after a supply ramp and after enable
* ==============================================================================

* supply ramp, then en low from 150 to 250 ns
Vdd    vdd   0     pwl(0 0 20n 0 30n {vdd})
Ven    en    0     pwl(0 0 5n 0 5.1n {vdd} 150n {vdd} 150.1n 0 250n 0 250.1n {vdd})
Xbias  vdd   0     en    nbias  bias

* unit mirror and the tail gates that nbias drives
Vmir   vdd   mir   0
XMmir  mir   nbias 0     0     sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload 0     nbias 0     0     sky130_fd_pr__nfet_01v8 w=700 l=1 ad=203 as=203 pd=1401 ps=1401

.tran 0.1n 400n 0 0.2n
.control
run
let imir = i(Vmir)*1e6
meas tran iend find imir at=140n
meas tran ioff find imir at=240n

let i90 = 0.9*iend
meas tran t1 when imir=i90 rise=1
meas tran t2 when imir=i90 td=250n rise=1
let up1 = (t1-20e-9)*1e9
let up2 = (t2-250.1e-9)*1e9
let worst = up1
if up2 > up1
  let worst = up2
end
let iref = iend
let isleep = ioff*1e3
echo "iref_ua = $&iref"
echo "startup_ns = $&worst"
echo "ramp_start_ns = $&up1"
echo "enable_start_ns = $&up2"
echo "off_na = $&isleep"
.endc
.end
