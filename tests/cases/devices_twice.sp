* one subcircuit defined twice with different bodies
.include "devices_cells.spice"
.subckt inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends
.end
