library ("kit_widths") {
    time_unit : "1ns";
    lu_table_template ("constraint_4_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4");
    }
    cell ("cell_a") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
            timing () {
                related_output_pin : "GCLK";
                related_pin : "GATE";
                rise_constraint ("constraint_4_0_1") {
                    index_1("0.0100000000, 0.2000000000, 0.7000000000, 1.5000000000");
                    values("0.1500000000, 0.2600000000, 0.4800000000, 0.9000000000");
                }
                timing_type : "min_pulse_width";
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("constraint_4_0_1") {
                    index_1("0.0100000000, 0.2000000000, 0.7000000000, 1.5000000000");
                    values("0.0500000000, 0.0600000000, 0.0700000000, 0.0800000000");
                }
                timing_type : "setup_rising";
            }
        }
    }
    cell ("cell_b") {
        pin ("GATE") {
            direction : "input";
            timing () {
                related_pin : "GATE";
                fall_constraint ("scalar") {
                    values("0.4000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
    }
}
