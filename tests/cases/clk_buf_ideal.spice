.subckt clk_buf in out outb vdd vss delay=30p skew=0 level=0.5 levelb=0.5

* out follows in by delay and switches where in passes level times vdd, outb follows by delay + skew
* and switches at levelb times vdd. The delay lines are matched at both ends.
ecopy copy vss in vss 2
rcopy copy send 50
tline send vss late vss z0=50 td={delay}
rlate late vss 50
ecopyb copyb vss in vss 2
rcopyb copyb sendb 50
tlineb sendb vss lateb vss z0=50 td={delay+skew}
rlateb lateb vss 50
bout out vss v=v(vdd)*0.5*(1+tanh((v(late)-{level}*v(vdd))/0.02))
boutb outb vss v=v(vdd)*0.5*(1-tanh((v(lateb)-{levelb}*v(vdd))/0.02))

.ends
