x1 a b nokit_cell this title line is never read
.include "devices_cells.spice"

* TWO INVERTERS AND A LOAD
.subckt buffer a y vdd vss
xfirst a mid vdd vss inverter
xsecond mid y vdd vss inverter
xwire mid vss cparasitic c=0.4f $ x9 a b nokit_cell in a comment
.ends

.subckt top a y vdd vss
xbuffer a mid vdd vss buffer
xinverter mid y vdd vss inverter
mplain y a vss vss nplain w=1u l=0.13u
xwide y a vdd vdd sg13_lv_pmos w={2u * 4} l=0.13u
+ ng=4 m=2
xload y vss rppd w=0.5u l=6.75u
.ends

vdd vdd 0 1.2
xdut in out vdd 0 top

.control
x2 a b nokit_cell
.endc
.end
