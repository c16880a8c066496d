/* summary_cut_short: summary_library.lib cut off inside its first timing group */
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
