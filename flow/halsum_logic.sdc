# Halsum logic timing

# Create the clocks
# ck_q is created first because synthesis maps for the first period it finds here.
create_clock -name ck_q -period 4.0 [get_ports ck_q_i]
create_clock -name clk_w -period 16.0 [get_ports clk_w_i]
create_clock -name ck4 -period 4.0 [get_ports ck4_i]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate every delay by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Group the ports
set reset [get_ports rst_ni]
set read_bits [get_ports {q_i[*]}]
set serial_bits [get_ports {d_o[*]}]
set word_inputs {}
foreach port [all_inputs -no_clocks] {
  set name [get_full_name $port]
  if { $name != "rst_ni" && ![string match {q_i*} $name] } {
    lappend word_inputs $port
  }
}
set word_outputs {}
foreach port [all_outputs] {
  if { ![string match {d_o*} [get_full_name $port]] } {
    lappend word_outputs $port
  }
}

# Drive and load every port
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Read bits from the demux
# Assumed: the demux changes q within 0.1 to 0.6 ns of the ck4 edge at this port.
set_input_delay -clock ck4 -min 0.1 $read_bits
set_input_delay -clock ck4 -max 0.6 $read_bits

# Serial bits into mux4
# mux4 needs each group settled 2.5 ns after the launching ck0 rise and held 80 ps after
# it, with ck0 taken to reach mux4 when ck_q reaches this port.
set_output_delay -clock ck_q -max 1.5 $serial_bits
set_output_delay -clock ck_q -min -0.08 $serial_bits

# Controller ports on clk_w
# Assumed: the controller's registers use 30 % of the word clock on each side, and their
# outputs change no sooner than 0.2 ns after its edge.
set_input_delay -clock clk_w -max 4.8 $word_inputs
set_input_delay -clock clk_w -min 0.2 $word_inputs
set_output_delay -clock clk_w -max 4.8 $word_outputs
set_output_delay -clock clk_w -min 0.0 $word_outputs

# Reset from the controller
# Assumed: rst_ni comes from a reset register on clk_w beside the slice, so its release
# reaches the port within 1 ns of the clk_w edge and can be timed into the ck_q domain.
set_input_delay -clock clk_w -max 1.0 $reset
set_input_delay -clock clk_w -min 0.2 $reset

# Bound the read strobe crossings
# ck4 has no known phase to clk_w. The Gray pointer and the FIFO words get one ck4 period
# and no hold check, because a clock group would leave them unbounded. Reset release and
# any other path from clk_w into ck4 are bounded the same way.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ck4] -to [get_clocks clk_w]
set_false_path -hold -from [get_clocks ck4] -to [get_clocks clk_w]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_w] -to [get_clocks ck4]
set_false_path -hold -from [get_clocks clk_w] -to [get_clocks ck4]
