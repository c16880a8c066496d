/* summary_library: two cells in the shape that catra.liberty writes */
library ("catra_tt") {
    delay_model : table_lookup;
    lu_table_template ("catra_a_CLK_GCLK") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    cell ("cell_a") {
        area : 10;
        pin ("CLK") {
            direction : input;
        }
        pin ("GCLK") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "GATE";
                sdf_cond : "GATE == 1'b1";
                cell_rise ("catra_a_CLK_GCLK") {
                    index_1("0.0100000, 1.5000000");
                    values( \
                        "0.1000000, 0.2000000", \
                        "0.3000000, 0.4000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!GATE";
            }
        }
    }
    cell ("cell_b") {
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
            }
        }
    }
}
