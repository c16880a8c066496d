# The test sets catra_library, register_library, design and the input slews in ns before it sources this script.
read_liberty $catra_library
read_liberty $register_library
read_verilog $design
link_design sta_constraints

# CLOCK AND INPUTS
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 1 -clock clk [get_ports {d en data}]
foreach port {clk d en} {
    set_input_transition -rise [set ${port}_rise] [get_ports $port]
    set_input_transition -fall [set ${port}_fall] [get_ports $port]
}

# CHECKS
foreach pin {latch/D gate/GATE} {
    foreach edge {rise fall} {
        foreach delay {max min} {
            puts "CHECK $pin $edge $delay"
            report_checks -${edge}_to $pin -path_delay $delay -fields {slew} -digits 5
        }
    }
}
