Small latch deck for the datasheet table tests
Xlatch vdd 0 d q latch w=1
.end
