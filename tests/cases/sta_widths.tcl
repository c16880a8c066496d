# The test sets catra_library, design and clk_slew, the clock's rise and fall transition in ns, before it sources
# this script.
read_liberty $catra_library
read_verilog $design
link_design sta_widths

# both pulses of this clock are shorter than any width of the tables, so each check is a violation and listed
create_clock -name clk -period 0.2 -waveform {0 0.1} [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $clk_slew [get_ports clk]
report_check_types -min_pulse_width -violators -digits 6
