* parent level of the small test project
.subckt top vdd vss in out
Xamp  vdd vss in mid amp
* Xlatch vdd vss in mid latch
Xosc  vdd vss mid out osc
XR1   in mid vss sky130_fd_pr__res_high_po w=1 l=2
.ends top
