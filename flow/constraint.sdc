source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name ck312 -period 3.2 [get_ports ck312]

# The word clock is taken at the buffer behind the divider register. A generated clock on the
# register's own output stops the clock tree builder.
create_generated_clock -name word_clock -source [get_ports ck312] -divide_by 2 \
  [get_pins {gearbox.word_clock_buffer/X}]

# cal_ck is ck312 through the gate in tx_calck and is forwarded to the comparator. It is
# combinational, so that its latency is not traced through the gate's enable register.
create_generated_clock -name cal_ck -source [get_ports ck312] -combinational [get_ports cal_ck]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT DELAYS
# Counted from the mean clock arrival at the registers once the tree is built.
set on_ck312 [at_mean_arrival ck312]
set on_word [at_mean_arrival word_clock]

# Core side, on the word clock. The core's registers run on the word_clock output and get 1 ns
# for their clock to output and wiring. The core word is taken on ck312 a period after it was
# launched, the register port, the received word and the back channel on the next word clock.
set word_inputs [get_ports {word[*] reg_addr[*] reg_wdata[*] reg_we check_word[*] bc_valid bc_count[*]
  bc_count_tag[*]}]
set_input_delay {*}$on_word -max 1.0 $word_inputs
set_input_delay {*}$on_word -min 0.2 $word_inputs
set_output_delay {*}$on_word -max 2.0 [get_ports {reg_rdata[*] bc_req bc_tag[*]}]
set_output_delay {*}$on_word -min 0.0 [get_ports {reg_rdata[*] bc_req bc_tag[*]}]

# The comparator decides within 2 ns of the cal_ck rise at this port and holds its outputs until
# the cal_ck fall, 1.6 ns after a rise. tx_zcal registers cal_out and cal_valid on the next rising
# word clock without a synchroniser and decides a word clock later, so no logic lies behind the
# 2 ns. cal_ck has the waveform of ck312, so its rises between word-clock edges are real and those
# on them are not; the hold bound covers the latter.
set comparator [get_ports {cal_out cal_valid}]
set_input_delay -clock cal_ck -reference_pin [get_ports cal_ck] -max 2.0 $comparator
set_input_delay -clock cal_ck -reference_pin [get_ports cal_ck] -min 1.6 $comparator

# rst_n is asserted asynchronously. Its release comes from a register on ck312.
set_input_delay {*}$on_ck312 -max 0.5 [get_ports rst_n]
set_input_delay {*}$on_ck312 -min 0.1 [get_ports rst_n]

# The word clock stays high in reset and first rises two ck312 periods after the release, so no
# word-clock edge comes with it and the removal check against the word clock is void.
set_false_path -hold -from [get_ports rst_n] -to [get_clocks word_clock]

# The registers of the cal_ck gate take their own reset value on the first falling ck312 edge
# after the release, because cal_en_next is low through the reset step, so the half-period recovery
# check to that edge is void.
set_false_path -setup -from [get_ports rst_n] -to [get_pins {calck.*/RESET_B}]

# The cal_ck gate's first register loads only on the falling ck312 edge while the word clock is
# low, 4.8 ns after the word clock rises, and holds on the edge at 1.6 ns.
set_multicycle_path -setup 2 -from [get_clocks word_clock] -to [get_pins {calck.armed*/D}]
set_multicycle_path -hold 1 -from [get_clocks word_clock] -to [get_pins {calck.armed*/D}]

# Bytes to ser_8to2, which samples them on the next rising ck312. The slice benches apply them
# half a period ahead of that edge, and the slice's clock buffers need 100 ps of hold.
set_output_delay {*}$on_ck312 -max 1.6 [get_ports {d[*]}]
set_output_delay {*}$on_ck312 -min -0.1 [get_ports {d[*]}]

# Tap codes, trim, enables and the pull-up select are static levels for the slice's analog
# parts. They change on the word clock and are bounded on it.
set static_outputs [get_ports {pre2_m[*] pre2_s pre1_m[*] pre1_s post1_m[*] post1_s post2_m[*] post2_s
  zpu[*] zpd[*] oe cal_en cal_pu}]
set_output_delay {*}$on_word -max 2.0 $static_outputs
set_output_delay {*}$on_word -min 0.0 $static_outputs
