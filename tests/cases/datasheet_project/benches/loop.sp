Small loop deck for the datasheet table tests
.include cells/parent.spice
Vdd    vdd 0 1.8
Xtop   vdd 0 in out
+      top                        $ the parent of amp and osc
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.end
