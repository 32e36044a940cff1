# CLOCKS
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# The feedback clock is fastest in the band search at N = 8, in band 31 with the integral code at
# its top, where the ring reaches 971.2 MHz at ff_cold (ring bench on the extracted core, signoff
# sim run of this design). That is 121.4 MHz, and 8.2 ns is used.
create_clock -name fb_clk -period 8.2 [get_ports fb_clk]

# pclk is taken as a 100 MHz APB clock, a usual figure for a host's peripheral bus and far below
# the 700 MHz up to which the load watch in ref_monitor works.
create_clock -name pclk -period 10.0 [get_ports pclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ANALOG INPUTS
# early and duty_high come from kit flip-flops on the falling reference edge.
set_input_delay -clock ref_clk -clock_fall -max 1.5 [get_ports {early duty_high}]
set_input_delay -clock ref_clk -clock_fall -min 0.2 [get_ports {early duty_high}]

# ANALOG OUTPUTS
# The integral code is taken by the kit flip-flops of code_regs on the falling reference edge.
set_output_delay -clock ref_clk -clock_fall -max 0.5 [get_ports {int_binary[*] int_units[*]}]
set_output_delay -clock ref_clk -clock_fall -min 0.0 [get_ports {int_binary[*] int_units[*]}]

# The static codes, hold and load reach the analog blocks through kit buffers and no flop, so they
# are only bound to settle within a reference period.
set_output_delay -clock ref_clk 0.0 [get_ports {hold load mode[*] band[*] trim[*] chop lock}]
set_output_delay -clock pclk 0.0 [get_ports en]

# APB
# presetn has no synchroniser in regs, so the host must release it on a pclk edge like any other
# APB input, and its recovery and removal are timed.
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock pclk -max 3.0 $apb_inputs
set_input_delay -clock pclk -min 0.5 $apb_inputs
set_output_delay -clock pclk -max 3.0 [get_ports {prdata[*] pready}]
set_output_delay -clock pclk -min 0.0 [get_ports {prdata[*] pready}]

# ASYNCHRONOUS RESETS
# rst_n is asynchronous, and every flop it clears is a reset synchroniser or the reference divider
# of ref_monitor, whose every state lies in its cycle.
set_false_path -from [get_ports rst_n]

# The live flag and the load watch clear the reference-domain reset synchroniser with no edge.
# Only the assertion passes its clear pins; the release is timed from its own clock pin.
set_false_path -through [get_pins {ref_reset_sync*/RESET_B}]

# SYNCHRONISER FIRST STAGES
set_false_path -from [get_clocks ref_clk] -to [get_cells {u_ref_monitor.ref_sync[0]*}]
set_false_path -from [get_clocks pclk] -to [get_cells {u_ref_monitor.clear_sync[0]*}]
set_false_path -from [get_clocks ref_clk] -to [get_cells {u_ref_monitor.load_sync[0]*}]
set_false_path -from [get_clocks fb_clk] -to [get_cells {u_lock_detect.toggle_sync[0]*}]
set_false_path -from [get_clocks pclk] -to [get_cells {u_sequencer.mode_meta*}]

# The band in the status word also comes from the BAND register, so only the other clocks' paths
# into the status synchroniser are cut.
set_false_path -from [get_clocks {ref_clk fb_clk}] -to [get_cells {u_regs.status_meta*}]

# GRAY-CODED FEEDBACK COUNT
# Bounded by one feedback period so that the synchroniser never sees two codes in flight. The top
# bit comes from the binary count, with which synthesis merges it.
set_max_delay 8.2 -ignore_clock_latency -from [get_clocks fb_clk] \
  -to [get_cells {u_band_search.gray_meta*}]
set_false_path -hold -from [get_clocks fb_clk] -to [get_cells {u_band_search.gray_meta*}]
