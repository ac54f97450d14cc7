# pll_ctrl's constraints for the stock OpenROAD flow (flow/config.mk, flow/run_flow.py).
# Read from the project's root or by absolute path. Times in ns, loads in pF.
# Three clocks reach registers: clk_ref (the 50 MHz reference), div (the divider's output,
# freq_count's Gray counter) and wide (the PFD's flag, lock_det's toggle catcher). The
# crossings between them are the synchronisers the RTL draws (rtl/freq_count.sv,
# rtl/lock_det.sv): each keeps a bound on its data path and no hold check.
# Port budgets count from the mean clock arrival at the registers once the tree is built
# (flow/post_cts.tcl sources this file again after clock tree synthesis).

current_design pll_ctrl

# ---- clocks ----
# the reference: 50 MHz
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
# the divider's output: at most 800 MHz / 8 = 100 MHz
create_clock -name div -period 10.0 [get_ports div]
# wide: at most one rising edge a reference cycle (set during a long up or dn pulse, cleared
# when ref falls), so the reference's period bounds it
create_clock -name wide -period 20.0 [get_ports wide]

# the reference's and the divider's jitter plus margin (setup); hold gets a smaller margin
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- 5 % derate, early and late, on cells and nets ----
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- drivers and loads ----
# inputs come from kit cells of the same size as the kit buffers that drive pll_core's codes;
# outputs drive those buffers' inputs and a route across the core (20 fF)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ---- ports (after clocks, drivers and loads) ----
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set bus_in [get_ports {addr[*] wdata[*] wr}]
# the register bus comes from logic clocked by ref outside: 4 ns of the 20 ns cycle for its
# launch and route, at least 0.5 ns early
set_input_delay {*}$outside -max 4.0 $bus_in
set_input_delay {*}$outside -min 0.5 $bus_in
# every output is registered; pll_core's pins and the bus reader take 4 ns of the cycle (for
# pfd_rst, cp_en and hold, launched on ref's falling edge: 4 ns of the half cycle left before
# the rising edge that the PFD compares next)
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ---- asynchronous reset input ----
# rst_n asserts every flop at once and is released through the two-flop synchroniser on
# clk_ref (rs1, rst_sync_n): its release keeps a bound (half a reference cycle) and no
# removal check
set_input_delay 0.0 -clock clk_ref [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- crossings ----
# div to clk_ref: only the Gray count (gray_q) into the synchroniser's first stage (sync1), on
# ref's falling edge. One bit changes per div edge, so the bound is on the bits' spread: half
# the fastest div period (5 ns), which also leaves the locked sample, 10 ns after the div edge
# that sits at ref's rising edge, a settled count
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk_ref]
# clk_ref to div: only the synchronised reset (rst_sync_n) into the Gray counter's
# asynchronous clears. It is released while seq holds the divider in reset (div_rst_b = 0 from
# reset), so no div edge comes near the release: bound of one div period, no removal check
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div]
# wide to clk_ref: only the toggle (wide_tog) into its three-flop synchroniser (ws1): one bit,
# bound of half a reference cycle
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks wide] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks wide] -to [get_clocks clk_ref]
# clk_ref to wide: only the synchronised reset into the toggle's clear; pfd_rst is 1 from reset,
# so the PFD raises no wide near its release: bound of half a reference cycle, no removal check
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks wide]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks wide]
