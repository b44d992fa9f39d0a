# Constraints of tyrvik_logic, read at every step of flow/run.sh
current_design tyrvik_logic

# Clocks
# word_clk from div8: 16 Gb/s over 64 bits, 250 MHz
create_clock -name word_clk -period 4.0 [get_ports word_clk]
# Register bus clock, 50 MHz (regs default waits are counted in its cycles)
create_clock -name bus_clk -period 20.0 [get_ports bus_clk]
# half_clk: word_clk / 2 from rx_widen's divider. It is defined on the kit
# buffer behind the divider register, because the tree builder crashes on a
# generated clock at a register output.
create_generated_clock -name half_clk -source [get_ports word_clk] -divide_by 2 \
  [get_pins widen.half_clock_buffer/X]

# The tree exists once the flow has built it; until then clocks are ideal
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation, early and late, on cells and nets of every path
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Drive and load at the ports
# The platform's synthesis driver (ABC_DRIVER_CELL) and load (ABC_LOAD_IN_FF, 6 fF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.006 [all_outputs]

# Word from deser8
# deser8 changes the word on the falling word clock edge. Min and max are the
# deser bench's word_delay_min_ps at its fastest corner and word_delay_max_ps
# at its slowest (deser bench on the schematic, CI run on commit 1519e0c).
set_input_delay -clock word_clk -clock_fall -min 0.241 [get_ports {word[*]}]
set_input_delay -clock word_clk -clock_fall -max 0.536 [get_ports {word[*]}]

# Register bus
# Assumed bus master on the same bus_clk: 8 ns (40% of the period) for its
# clock to output and wiring, and no hold credit (it may change at the edge)
set bus_inputs [get_ports {bus_address[*] bus_write_enable bus_write_data[*]}]
set_input_delay -clock bus_clk -max 8.0 $bus_inputs
set_input_delay -clock bus_clk -min 0.0 $bus_inputs
# Read data: 8 ns (40% of the period) for wiring and the master's setup,
# and no hold credit at the master
set_output_delay -clock bus_clk -max 8.0 [get_ports {bus_read_data[*]}]
set_output_delay -clock bus_clk -min 0.0 [get_ports {bus_read_data[*]}]

# Widened data toward the host logic
# data leaves on the half clock, and data_clk is that clock, taken from the
# same tree. Assumed host logic beside the lane: 2 ns (25% of the period)
# for wiring and its setup, and no hold credit.
set_output_delay -clock half_clk -max 2.0 [get_ports {data[*]}]
set_output_delay -clock half_clk -min 0.0 [get_ports {data[*]}]

# Quasi-static outputs to the analog lane
# mute and dac_code have no clock at the far end: the DAC and the mute
# driver settle for settle_wait (10 us at reset) before a word is counted.
# Bound them by one half clock period (8 ns) so the flow keeps them short.
set_max_delay 8.0 -to [get_ports {mute dac_code[*]}]

# Word pairs into the half domain
# pair loads only on the word edges where half_clk falls, so it next changes
# one word period after each rising half_clk edge. Hold is checked against
# that edge, not the same one (setup keeps its default single cycle).
set_multicycle_path -hold 1 -start -from [get_clocks word_clk] -to [get_clocks half_clk]

# Asynchronous reset
# rst_n asserts asynchronously, and every domain releases it through its
# own reset synchroniser (sync_bit bus_reset, word_reset, half_reset)
set_false_path -from [get_ports rst_n]

# Clock-domain crossings
# Every path between the bus and half domains ends in a sync_bit or in a
# cdc_handshake value register read only after its request has passed one
# (rtl/sync_bit.sv, rtl/cdc_handshake.sv). The word and bus domains share no
# path. Each crossing keeps a bound of one half clock period (8 ns) from
# the launching register, so a handshake's value settles two destination
# cycles before it is copied, and loses its hold check, which has no meaning
# between unrelated clocks.
# Bus to half: prbs31, count_clear, trim_run and the rotation handshake
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks bus_clk] -to [get_clocks half_clk]
set_false_path -hold -from [get_clocks bus_clk] -to [get_clocks half_clk]
# Half to bus: heartbeat, locked, the error count and trim handshakes
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks half_clk] -to [get_clocks bus_clk]
set_false_path -hold -from [get_clocks half_clk] -to [get_clocks bus_clk]
