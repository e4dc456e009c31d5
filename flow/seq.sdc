# seq.sdc: constraints of the sequencer (rtl/seq.sv) for the kit's stock OpenROAD flow.
# 50 MHz clock; both Liberty corners (slow 1.08 V 125 C, fast 1.32 V -40 C) are timed in one
# session with a 5 % derate: late paths 5 % slower, early paths 5 % faster.
current_design seq

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# RST_N comes from the system's clock domain: its release is timed (recovery and removal),
# 20 % of the period outside the macro. EN is asynchronous by definition: the two-flop
# synchroniser takes it, so no path from EN is timed.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
set_false_path -from [get_ports en]
# VDD_OK comes from the VDD-present cell (an inverter on VDDD whose input is VDD), asynchronous
# to the clock. It enters the reset (rst_n AND vdd_ok); at its release every flop but the
# synchroniser's first has its reset value at its input (rtl/seq.sv), so no path from it is timed.
set_false_path -from [get_ports vdd_ok]

# BIAS_EN and CLAMP drive the two level shifters' input stages, READY leaves the macro:
# 20 % of the period outside, 10 fF of load (an sg13_hv gate pair and its route).
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {bias_en clamp ready}]
set_load 0.010 [get_ports {bias_en clamp ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n en vdd_ok}]

# 5 % derate on cell and net delays, data and clock paths.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
