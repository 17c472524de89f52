* a cell that instantiates a subcircuit the netlist does not define
.include "devices_cells.spice"
.subckt top a y vdd vss
xinverter a mid vdd vss inverter
xmissing mid y vdd vss nokit_buffer
.ends
.end
