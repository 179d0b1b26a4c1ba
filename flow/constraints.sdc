# ------------------------------------------------------------------------------
# constraints.sdc  Clocks, port delays and derate of the control logic
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# div3 holds clk_div high for one of its three input cycles, so the falling
# edge comes a third into the period and the half-cycle paths into the
# falling-edge samplers get two thirds of it.
create_clock -name clk_div -period 10.0 -waveform {0.0 3.333} [get_ports clk_div]
create_clock -name ref_in  -period 10.0 [get_ports ref_in]
create_clock -name pclk    -period 20.0 [get_ports pclk]

set_clock_uncertainty 0.10 [all_clocks]

# Every crossing between the domains passes a synchroniser or a Gray count.
set_clock_groups -asynchronous \
    -group [get_clocks clk_div] \
    -group [get_clocks ref_in] \
    -group [get_clocks pclk]

# ------------------------------------------------------------------------------
# Port delays
# ------------------------------------------------------------------------------

# Ports are timed against the clock of the domain that uses them, at a fifth
# of its period. hold, up and dn only enter synchronisers, and rst_n is timed
# for recovery in every domain.
set_input_delay  4.0 -clock pclk    [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_output_delay 4.0 -clock pclk    [get_ports {prdata[*] pready pslverr out_en en}]
set_input_delay  2.0 -clock clk_div [get_ports {hold up dn}]
set_output_delay 2.0 -clock clk_div [get_ports {band[*] preset arm lock}]
set_output_delay 2.0 -clock ref_in  [get_ports div_rst]

set_input_delay  4.0 -clock pclk    [get_ports rst_n]
set_input_delay  2.0 -clock clk_div [get_ports rst_n] -add_delay
set_input_delay  2.0 -clock ref_in  [get_ports rst_n] -add_delay

# ------------------------------------------------------------------------------
# Loads and drive
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
