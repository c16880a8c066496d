/* catra_tt: written by catra.liberty from CATRA's own ngspice runs at corner tt */
/*
 * What this library holds and leaves out, from the measured records of its cells and the rows of signoff/pending.
 * run: commit e75b80a, 2026-12-21 15:32:36 UTC
 * corner: tt
 * cells: sky130_fd_sc_hd__sdlclkp_2
 *
 * sky130_fd_sc_hd__sdlclkp_2
 *   timing arcs: 4 (combinational 4)
 *   constraint tables: GATE setup_rising fall_constraint when !SCE, GATE hold_rising fall_constraint when !SCE, SCE
 *       setup_rising fall_constraint when !GATE, SCE hold_rising fall_constraint when !GATE
 *   pulse widths: none
 *   left out:
 *     study:constraints:sky130_fd_sc_hd__sdlclkp_2/GATE/setup_rising/rise_constraint/when_!SCE
 *         left out of the Liberty: median error 27.4% against the kit's table, over 25%
 *     study:constraints:sky130_fd_sc_hd__sdlclkp_2/GATE/hold_rising/rise_constraint/when_!SCE
 *         left out of the Liberty: median error 28.6% against the kit's table, over 25%
 *     study:constraints:sky130_fd_sc_hd__sdlclkp_2/SCE/setup_rising/rise_constraint/when_!GATE
 *         left out of the Liberty: median error 28.7% against the kit's table, over 25%
 *     study:constraints:sky130_fd_sc_hd__sdlclkp_2/SCE/hold_rising/rise_constraint/when_!GATE
 *         left out of the Liberty: median error 26.6% against the kit's table, over 25%
 *     study:constraints:sky130_fd_sc_hd__sdlclkp_2/CLK/min_pulse_width/fall_constraint
 *         left out of the Liberty: median error 31.2% against the kit's table, over 25%
 *
 * not written:
 *   ci:liberty:ss/present
 *       the ss corner is not characterised yet; only tt is built
 *   ci:liberty:ff/present
 *       the ff corner is not characterised yet; only tt is built
 *   catra:liberty:ss/present
 *       the ss corner is not characterised yet; only tt is built
 *   catra:liberty:ff/present
 *       the ff corner is not characterised yet; only tt is built
 *   catra:liberty:sky130_fd_sc_hd__sdfxtp_4/tt/present
 *       not characterised yet; it needs the ff and test_cell groups and its constraints
 *   catra:liberty:sky130_fd_sc_hd__sedfxtp_1/tt/present
 *       not characterised yet; it needs the ff and test_cell groups and its constraints
 *   catra:liberty:sky130_fd_sc_hd__lpflow_inputisolatch_1/tt/present
 *       planned for the next release, not characterised yet
 *   study:liberty:ff-test_cell
 *       the ff and test_cell groups of the scan flip-flops are not built yet
 *   study:liberty:power
 *       internal_power and leakage_power are not characterised yet; the library holds timing only
 */
library ("catra_tt") {
    technology ("cmos");
    delay_model : table_lookup;
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("catra_driver_waveform") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("0, 0.5, 1");
    }
    normalized_driver_waveform ("catra_driver_waveform") {
        driver_waveform_name : "ramp";
        index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 0.8630571, 1.0753714, 1.2876857, 1.5000000");
        index_2("0, 0.5, 1");
        values( \
            "0, 0.0083333, 0.0166667", \
            "0, 0.0192088, 0.0384176", \
            "0, 0.0442774, 0.0885549", \
            "0, 0.1020621, 0.2041241", \
            "0, 0.1686605, 0.3373211", \
            "0, 0.2352590, 0.4705180", \
            "0, 0.5422857, 1.0845714", \
            "0, 0.7192143, 1.4384285", \
            "0, 0.8961428, 1.7922857", \
            "0, 1.0730714, 2.1461428", \
            "0, 1.2500000, 2.5000000");
    }
    lu_table_template ("catra_sdlclkp_2_CLK_GCLK_when_not_SCE_and_not_GATE") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 0.8630571, 1.0753714, 1.2876857, 1.5000000");
        index_2("0.0005000, 0.0014389, 0.0041410, 0.0080292, 0.0119174, 0.0175122, 0.0231070, 0.0342966, 0.0987008, 0.2840474");
    }
    lu_table_template ("catra_sdlclkp_2_CLK_GCLK_when_not_SCE_and_GATE") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
        index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
    }
    lu_table_template ("catra_sdlclkp_2_CLK_GCLK_when_SCE_and_not_GATE") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
        index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
    }
    lu_table_template ("catra_sdlclkp_2_CLK_GCLK_when_SCE_and_GATE") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
        index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
    }
    lu_table_template ("catra_sdlclkp_2_GATE_CLK_setup_rising_fall_when_not_SCE") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.0100000, 0.0381186, 0.0662372, 0.1224745, 0.2085698, 0.2946652, 0.3807605, 0.4668559, 0.6390466, 0.8112372, 1.1556186, 1.5000000");
        index_2("0.0100000, 0.0662372, 0.1224745, 0.2946652, 0.3807605, 0.4668559, 0.6390466, 0.8112372, 1.1556186, 1.5000000");
    }
    lu_table_template ("catra_sdlclkp_2_GATE_CLK_hold_rising_fall_when_not_SCE") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.0100000, 0.0381186, 0.0662372, 0.1224745, 0.2085698, 0.2946652, 0.4668559, 0.6390466, 0.8112372, 0.9834279, 1.1556186, 1.5000000");
        index_2("0.0100000, 0.1224745, 0.2946652, 0.4668559, 0.6390466, 0.8112372, 0.9834279, 1.1556186, 1.5000000");
    }
    lu_table_template ("catra_sdlclkp_2_SCE_CLK_setup_rising_fall_when_not_GATE") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.0100000, 0.0662372, 0.1224745, 0.2946652, 0.4668559, 0.8112372, 1.1556186, 1.5000000");
        index_2("0.0100000, 0.1224745, 0.2946652, 0.4668559, 0.6390466, 0.8112372, 1.1556186, 1.5000000");
    }
    lu_table_template ("catra_sdlclkp_2_SCE_CLK_hold_rising_fall_when_not_GATE") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.0100000, 0.1224745, 0.2946652, 0.4668559, 0.8112372, 1.1556186, 1.5000000");
        index_2("0.0100000, 0.1224745, 0.2946652, 0.4668559, 0.6390466, 0.8112372, 1.1556186, 1.5000000");
    }
    cell ("sky130_fd_sc_hd__sdlclkp_2") {
        area : 20.0192;
        clock_gating_integrated_cell : "latch_posedge_precontrol";
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("SCE") {
            direction : input;
            clock_gate_test_pin : true;
            clock : false;
            capacitance : 0.0013143;
            rise_capacitance : 0.0013102;
            fall_capacitance : 0.0013184;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "!GATE";
                sdf_cond : "GATE == 1'b0";
                fall_constraint ("catra_sdlclkp_2_SCE_CLK_setup_rising_fall_when_not_GATE") {
                    index_1("0.0100000, 0.0662372, 0.1224745, 0.2946652, 0.4668559, 0.8112372, 1.1556186, 1.5000000");
                    index_2("0.0100000, 0.1224745, 0.2946652, 0.4668559, 0.6390466, 0.8112372, 1.1556186, 1.5000000");
                    values( \
                        "0.1324219, 0.1756219, 0.2377719, 0.2918219, 0.3388719, 0.3818219, 0.4582219, 0.5268219", \
                        "0.1162219, 0.1594219, 0.2214969, 0.2755219, 0.3230469, 0.3660219, 0.4425219, 0.5112219", \
                        "0.1080219, 0.1512219, 0.2134219, 0.2678219, 0.3154219, 0.3584219, 0.4356219, 0.5048219", \
                        "0.0925219, 0.1358219, 0.1987250, 0.2536281, 0.3018250, 0.3454219, 0.4235344, 0.4934469", \
                        "0.0842219, 0.1278219, 0.1907219, 0.2463344, 0.2949219, 0.3388469, 0.4173594, 0.4878719", \
                        "0.0796219, 0.1232219, 0.1860219, 0.2414469, 0.2902219, 0.3344219, 0.4134969, 0.4849219", \
                        "0.0824219, 0.1266219, 0.1890844, 0.2445594, 0.2930094, 0.3372969, 0.4168344, 0.4883719", \
                        "0.0896219, 0.1344219, 0.1965469, 0.2516719, 0.3001969, 0.3445219, 0.4241719, 0.4962219");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                when : "!GATE";
                sdf_cond : "GATE == 1'b0";
                fall_constraint ("catra_sdlclkp_2_SCE_CLK_hold_rising_fall_when_not_GATE") {
                    index_1("0.0100000, 0.1224745, 0.2946652, 0.4668559, 0.8112372, 1.1556186, 1.5000000");
                    index_2("0.0100000, 0.1224745, 0.2946652, 0.4668559, 0.6390466, 0.8112372, 1.1556186, 1.5000000");
                    values( \
                        "-0.1062500, -0.1494500, -0.2093750, -0.2587000, -0.3018250, -0.3403500, -0.4088000, -0.4696500", \
                        "-0.0920500, -0.1352500, -0.1969250, -0.2492000, -0.2946750, -0.3355500, -0.4079000, -0.4726500", \
                        "-0.0808750, -0.1242750, -0.1868625, -0.2406500, -0.2876875, -0.3301250, -0.4059250, -0.4737250", \
                        "-0.0755000, -0.1189000, -0.1816500, -0.2362000, -0.2839500, -0.3271000, -0.4042000, -0.4733000", \
                        "-0.0729500, -0.1169500, -0.1791750, -0.2342000, -0.2824250, -0.3258500, -0.4041000, -0.4745500", \
                        "-0.0768000, -0.1210000, -0.1832250, -0.2382000, -0.2862750, -0.3302000, -0.4088000, -0.4796000", \
                        "-0.0842500, -0.1290500, -0.1912750, -0.2460000, -0.2941250, -0.3379500, -0.4167000, -0.4880500");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock_gate_enable_pin : true;
            clock : false;
            capacitance : 0.0013308;
            rise_capacitance : 0.0013311;
            fall_capacitance : 0.0013305;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "!SCE";
                sdf_cond : "SCE == 1'b0";
                fall_constraint ("catra_sdlclkp_2_GATE_CLK_setup_rising_fall_when_not_SCE") {
                    index_1("0.0100000, 0.0381186, 0.0662372, 0.1224745, 0.2085698, 0.2946652, 0.3807605, 0.4668559, 0.6390466, 0.8112372, 1.1556186, 1.5000000");
                    index_2("0.0100000, 0.0662372, 0.1224745, 0.2946652, 0.3807605, 0.4668559, 0.6390466, 0.8112372, 1.1556186, 1.5000000");
                    values( \
                        "0.1210937, 0.1410937, 0.1642937, 0.2357937, 0.2677438, 0.2968937, 0.3497938, 0.3966938, 0.4788937, 0.5506937", \
                        "0.1108937, 0.1308938, 0.1540937, 0.2263062, 0.2581125, 0.2872187, 0.3400312, 0.3867438, 0.4689687, 0.5411938", \
                        "0.1046937, 0.1246937, 0.1478937, 0.2200187, 0.2518813, 0.2811437, 0.3334687, 0.3802937, 0.4626438, 0.5350938", \
                        "0.0962937, 0.1162937, 0.1394937, 0.2116438, 0.2440188, 0.2729937, 0.3251437, 0.3720938, 0.4547937, 0.5278937", \
                        "0.0876187, 0.1074687, 0.1309187, 0.2032125, 0.2352500, 0.2640875, 0.3167000, 0.3635562, 0.4468500, 0.5203437", \
                        "0.0811437, 0.1012937, 0.1246437, 0.1968625, 0.2293719, 0.2578812, 0.3103375, 0.3575938, 0.4412687, 0.5153437", \
                        "0.0761687, 0.0964187, 0.1197187, 0.1925906, 0.2249125, 0.2534250, 0.3058531, 0.3533688, 0.4371937, 0.5117188", \
                        "0.0727938, 0.0929937, 0.1163938, 0.1891188, 0.2215250, 0.2501688, 0.3025687, 0.3499437, 0.4343187, 0.5088938", \
                        "0.0688437, 0.0892937, 0.1129437, 0.1853000, 0.2172781, 0.2460563, 0.2985250, 0.3461937, 0.4306187, 0.5058438", \
                        "0.0676937, 0.0880937, 0.1120937, 0.1837937, 0.2158313, 0.2445438, 0.2969938, 0.3444937, 0.4294438, 0.5048938", \
                        "0.0705937, 0.0911937, 0.1147937, 0.1863438, 0.2182875, 0.2469188, 0.2992437, 0.3468438, 0.4319688, 0.5078938", \
                        "0.0774937, 0.0986937, 0.1222937, 0.1936937, 0.2252437, 0.2536937, 0.3058938, 0.3534937, 0.4388938, 0.5150937");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                when : "!SCE";
                sdf_cond : "SCE == 1'b0";
                fall_constraint ("catra_sdlclkp_2_GATE_CLK_hold_rising_fall_when_not_SCE") {
                    index_1("0.0100000, 0.0381186, 0.0662372, 0.1224745, 0.2085698, 0.2946652, 0.4668559, 0.6390466, 0.8112372, 0.9834279, 1.1556186, 1.5000000");
                    index_2("0.0100000, 0.1224745, 0.2946652, 0.4668559, 0.6390466, 0.8112372, 0.9834279, 1.1556186, 1.5000000");
                    values( \
                        "-0.0945312, -0.1377312, -0.2069562, -0.2621812, -0.3086062, -0.3490313, -0.3861562, -0.4204812, -0.4835312", \
                        "-0.0893313, -0.1326312, -0.2021812, -0.2582812, -0.3053812, -0.3466812, -0.3839812, -0.4187812, -0.4821312", \
                        "-0.0861312, -0.1291313, -0.1998062, -0.2567812, -0.3049562, -0.3471313, -0.3854063, -0.4206813, -0.4855312", \
                        "-0.0809313, -0.1237313, -0.1950562, -0.2531812, -0.3025062, -0.3466313, -0.3864563, -0.4230812, -0.4903312", \
                        "-0.0742312, -0.1176312, -0.1887891, -0.2478469, -0.2984422, -0.3437125, -0.3849453, -0.4230562, -0.4923688", \
                        "-0.0695313, -0.1131312, -0.1849219, -0.2441125, -0.2950844, -0.3407938, -0.3829125, -0.4214312, -0.4928063", \
                        "-0.0639312, -0.1077312, -0.1797688, -0.2395437, -0.2908438, -0.3373562, -0.3800625, -0.4195687, -0.4923812", \
                        "-0.0615313, -0.1055312, -0.1774531, -0.2371750, -0.2888406, -0.3356437, -0.3787094, -0.4185312, -0.4923062", \
                        "-0.0609312, -0.1053312, -0.1770812, -0.2369062, -0.2883812, -0.3355313, -0.3786937, -0.4190562, -0.4930312", \
                        "-0.0623312, -0.1067312, -0.1782062, -0.2379875, -0.2897562, -0.3367687, -0.3799156, -0.4204187, -0.4949562", \
                        "-0.0647313, -0.1093312, -0.1803312, -0.2402687, -0.2919312, -0.3388062, -0.3824750, -0.4229437, -0.4976812", \
                        "-0.0721313, -0.1173312, -0.1881812, -0.2476312, -0.2992812, -0.3463312, -0.3898812, -0.4306312, -0.5057312");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            clock_gate_clock_pin : true;
            clock : true;
            capacitance : 0.0026296;
            rise_capacitance : 0.0026371;
            fall_capacitance : 0.002622;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GCLK") {
            direction : output;
            clock_gate_out_pin : true;
            state_function : "CLK & !M0";
            max_capacitance : 0.2840474;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!SCE&!GATE";
                sdf_cond : "SCE == 1'b0 && GATE == 1'b0";
                cell_fall ("catra_sdlclkp_2_CLK_GCLK_when_not_SCE_and_not_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 0.8630571, 1.0753714, 1.2876857, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0080292, 0.0119174, 0.0175122, 0.0231070, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0887965, 0.0939311, 0.1044013, 0.1154210, 0.1245711, 0.1361982, 0.1469096, 0.1670691, 0.2741966, 0.5713400", \
                        "0.0944208, 0.0995581, 0.1100272, 0.1210537, 0.1302017, 0.1418382, 0.1525535, 0.1727207, 0.2798294, 0.5769742", \
                        "0.1078850, 0.1130170, 0.1234794, 0.1344916, 0.1436379, 0.1552769, 0.1659983, 0.1861726, 0.2932810, 0.5904308", \
                        "0.1397825, 0.1448985, 0.1553148, 0.1662964, 0.1754410, 0.1870797, 0.1978107, 0.2180183, 0.3251263, 0.6223081", \
                        "0.1765956, 0.1817437, 0.1921918, 0.2031952, 0.2123412, 0.2240383, 0.2348279, 0.2551818, 0.3619881, 0.6592366", \
                        "0.2098193, 0.2154994, 0.2267454, 0.2382118, 0.2475966, 0.2594821, 0.2704112, 0.2910349, 0.3972066, 0.6945139", \
                        "0.3269679, 0.3346238, 0.3496924, 0.3646572, 0.3764610, 0.3905225, 0.4022097, 0.4222971, 0.5262468, 0.8235620", \
                        "0.3810516, 0.3895764, 0.4065897, 0.4237663, 0.4364300, 0.4495949, 0.4604044, 0.4797365, 0.5834430, 0.8810030", \
                        "0.4300175, 0.4393216, 0.4583380, 0.4764148, 0.4875581, 0.4995158, 0.5098873, 0.5289602, 0.6326905, 0.9304651", \
                        "0.4755444, 0.4856106, 0.5063114, 0.5221218, 0.5319334, 0.5433270, 0.5535143, 0.5725080, 0.6762976, 0.9741043", \
                        "0.5186824, 0.5297398, 0.5494461, 0.5626538, 0.5718294, 0.5829564, 0.5930587, 0.6120294, 0.7158868, 1.0137072");
                }
                fall_transition ("catra_sdlclkp_2_CLK_GCLK_when_not_SCE_and_not_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 0.8630571, 1.0753714, 1.2876857, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0080292, 0.0119174, 0.0175122, 0.0231070, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0160971, 0.0190299, 0.0255389, 0.0337054, 0.0415197, 0.0526231, 0.0638772, 0.0869616, 0.2169166, 0.6044056", \
                        "0.0161022, 0.0190346, 0.0255447, 0.0337061, 0.0415236, 0.0526307, 0.0638930, 0.0869692, 0.2168916, 0.6044052", \
                        "0.0161029, 0.0190357, 0.0255527, 0.0337158, 0.0415374, 0.0526436, 0.0639061, 0.0869731, 0.2168850, 0.6044052", \
                        "0.0161095, 0.0190558, 0.0256158, 0.0338005, 0.0416206, 0.0527161, 0.0639834, 0.0870126, 0.2168338, 0.6044053", \
                        "0.0167707, 0.0196199, 0.0260535, 0.0341489, 0.0419320, 0.0530602, 0.0643875, 0.0871361, 0.2164521, 0.6044033", \
                        "0.0194131, 0.0223266, 0.0284505, 0.0360821, 0.0435620, 0.0544488, 0.0656247, 0.0875036, 0.2158144, 0.6044018", \
                        "0.0299949, 0.0337644, 0.0413059, 0.0495818, 0.0559549, 0.0639929, 0.0721012, 0.0897046, 0.2143634, 0.6044449", \
                        "0.0356531, 0.0398732, 0.0486621, 0.0550087, 0.0589271, 0.0647896, 0.0714796, 0.0876150, 0.2143234, 0.6046931", \
                        "0.0414266, 0.0462756, 0.0534817, 0.0560068, 0.0582014, 0.0624538, 0.0684444, 0.0855071, 0.2142619, 0.6048894", \
                        "0.0478599, 0.0520329, 0.0542335, 0.0542891, 0.0551099, 0.0587742, 0.0656618, 0.0843468, 0.2142611, 0.6050591", \
                        "0.0532072, 0.0540259, 0.0526050, 0.0508123, 0.0509295, 0.0558666, 0.0640430, 0.0837206, 0.2142876, 0.6052024");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!SCE&GATE";
                sdf_cond : "SCE == 1'b0 && GATE == 1'b1";
                cell_rise ("catra_sdlclkp_2_CLK_GCLK_when_not_SCE_and_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0804709, 0.0870140, 0.1016392, 0.1348222, 0.2195278, 0.4574207, 1.1397338", \
                        "0.0843501, 0.0908845, 0.1055007, 0.1386870, 0.2234011, 0.4613027, 1.1436119", \
                        "0.0925230, 0.0990543, 0.1136648, 0.1468174, 0.2315112, 0.4694578, 1.1517830", \
                        "0.1112106, 0.1177696, 0.1323875, 0.1654641, 0.2501068, 0.4881617, 1.1705866", \
                        "0.1294640, 0.1363692, 0.1514937, 0.1849730, 0.2696767, 0.5077965, 1.1903218", \
                        "0.1443838, 0.1515989, 0.1671908, 0.2011891, 0.2861429, 0.5242545, 1.2068542", \
                        "0.1877450, 0.1965641, 0.2144911, 0.2507110, 0.3364520, 0.5748671, 1.2574556", \
                        "0.2120915, 0.2225589, 0.2434171, 0.2824975, 0.3694092, 0.6075420, 1.2903758", \
                        "0.2236086, 0.2353364, 0.2587723, 0.3010896, 0.3894936, 0.6273894, 1.3103247");
                }
                rise_transition ("catra_sdlclkp_2_CLK_GCLK_when_not_SCE_and_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0181696, 0.0234963, 0.0372805, 0.0755801, 0.1900383, 0.5270910, 1.4990651", \
                        "0.0181679, 0.0234944, 0.0372861, 0.0755586, 0.1900374, 0.5270911, 1.4990652", \
                        "0.0181574, 0.0234871, 0.0372762, 0.0755720, 0.1900386, 0.5270913, 1.4990652", \
                        "0.0185668, 0.0238167, 0.0375052, 0.0756872, 0.1900606, 0.5270915, 1.4990652", \
                        "0.0200220, 0.0253284, 0.0389388, 0.0765118, 0.1902251, 0.5270925, 1.4990652", \
                        "0.0214845, 0.0267944, 0.0403070, 0.0776694, 0.1906677, 0.5271012, 1.4990652", \
                        "0.0286924, 0.0340819, 0.0469443, 0.0823634, 0.1925957, 0.5277580, 1.4990673", \
                        "0.0357257, 0.0418442, 0.0548992, 0.0882212, 0.1948706, 0.5284250, 1.4994973", \
                        "0.0415027, 0.0483720, 0.0623604, 0.0945344, 0.1975222, 0.5288476, 1.4998603");
                }
                cell_fall ("catra_sdlclkp_2_CLK_GCLK_when_not_SCE_and_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0890881, 0.0941552, 0.1045403, 0.1246172, 0.1666829, 0.2720707, 0.5699922", \
                        "0.0947157, 0.0997855, 0.1101687, 0.1302506, 0.1723241, 0.2777132, 0.5756340", \
                        "0.1081778, 0.1132415, 0.1236167, 0.1436852, 0.1857681, 0.2911674, 0.5890916", \
                        "0.1400798, 0.1451295, 0.1554580, 0.1754829, 0.2175988, 0.3230403, 0.6209894", \
                        "0.1769258, 0.1819983, 0.1923442, 0.2123924, 0.2545773, 0.3600848, 0.6580628", \
                        "0.2102816, 0.2158493, 0.2269355, 0.2475966, 0.2900971, 0.3956695, 0.6936531", \
                        "0.3276950, 0.3350927, 0.3496756, 0.3751364, 0.4216602, 0.5290173, 0.8268483", \
                        "0.4296864, 0.4384825, 0.4559791, 0.4861942, 0.5375804, 0.6470082, 0.9452409", \
                        "0.5153439, 0.5251499, 0.5448543, 0.5788868, 0.6350036, 0.7468842, 1.0449114");
                }
                fall_transition ("catra_sdlclkp_2_CLK_GCLK_when_not_SCE_and_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0159679, 0.0188727, 0.0253886, 0.0413169, 0.0850396, 0.2164027, 0.6066358", \
                        "0.0159692, 0.0188736, 0.0253837, 0.0413151, 0.0850289, 0.2164026, 0.6066361", \
                        "0.0159662, 0.0188756, 0.0253962, 0.0413381, 0.0850306, 0.2164029, 0.6066361", \
                        "0.0159754, 0.0188931, 0.0254467, 0.0414049, 0.0850580, 0.2164049, 0.6066358", \
                        "0.0165923, 0.0194116, 0.0258428, 0.0416562, 0.0851572, 0.2164207, 0.6066371", \
                        "0.0191652, 0.0220054, 0.0281278, 0.0430919, 0.0857462, 0.2165232, 0.6066420", \
                        "0.0290478, 0.0326230, 0.0396207, 0.0538896, 0.0932124, 0.2193812, 0.6069316", \
                        "0.0378255, 0.0420211, 0.0502169, 0.0653041, 0.1020683, 0.2232360, 0.6081991", \
                        "0.0450468, 0.0496908, 0.0589003, 0.0751307, 0.1107719, 0.2272505, 0.6094077");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "SCE&!GATE";
                sdf_cond : "SCE == 1'b1 && GATE == 1'b0";
                cell_rise ("catra_sdlclkp_2_CLK_GCLK_when_SCE_and_not_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0804708, 0.0870139, 0.1016392, 0.1348222, 0.2195284, 0.4574207, 1.1397337", \
                        "0.0843501, 0.0908845, 0.1055006, 0.1386871, 0.2234016, 0.4613027, 1.1436116", \
                        "0.0925230, 0.0990543, 0.1136649, 0.1468175, 0.2315112, 0.4694578, 1.1517830", \
                        "0.1112106, 0.1177701, 0.1323875, 0.1654646, 0.2501068, 0.4881617, 1.1705866", \
                        "0.1294640, 0.1363692, 0.1514936, 0.1849730, 0.2696767, 0.5077965, 1.1903218", \
                        "0.1443838, 0.1515989, 0.1671908, 0.2011891, 0.2861429, 0.5242545, 1.2068542", \
                        "0.1877450, 0.1965641, 0.2144911, 0.2507110, 0.3364520, 0.5748671, 1.2574556", \
                        "0.2120915, 0.2225589, 0.2434171, 0.2824976, 0.3694092, 0.6075420, 1.2903758", \
                        "0.2236086, 0.2353363, 0.2587723, 0.3010896, 0.3894936, 0.6273894, 1.3103247");
                }
                rise_transition ("catra_sdlclkp_2_CLK_GCLK_when_SCE_and_not_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0181694, 0.0234963, 0.0372806, 0.0755801, 0.1900378, 0.5270910, 1.4990651", \
                        "0.0181681, 0.0234944, 0.0372861, 0.0755588, 0.1900367, 0.5270911, 1.4990652", \
                        "0.0181574, 0.0234871, 0.0372762, 0.0755725, 0.1900385, 0.5270913, 1.4990652", \
                        "0.0185668, 0.0238182, 0.0375052, 0.0756887, 0.1900605, 0.5270915, 1.4990652", \
                        "0.0200220, 0.0253283, 0.0389388, 0.0765119, 0.1902251, 0.5270925, 1.4990652", \
                        "0.0214845, 0.0267944, 0.0403070, 0.0776694, 0.1906677, 0.5271012, 1.4990652", \
                        "0.0286924, 0.0340819, 0.0469443, 0.0823634, 0.1925957, 0.5277580, 1.4990673", \
                        "0.0357257, 0.0418442, 0.0548993, 0.0882213, 0.1948706, 0.5284250, 1.4994973", \
                        "0.0415027, 0.0483719, 0.0623604, 0.0945344, 0.1975222, 0.5288476, 1.4998603");
                }
                cell_fall ("catra_sdlclkp_2_CLK_GCLK_when_SCE_and_not_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0890882, 0.0941550, 0.1045403, 0.1246172, 0.1666829, 0.2720707, 0.5699922", \
                        "0.0947156, 0.0997855, 0.1101687, 0.1302505, 0.1723240, 0.2777132, 0.5756340", \
                        "0.1081778, 0.1132415, 0.1236167, 0.1436870, 0.1857681, 0.2911674, 0.5890916", \
                        "0.1400798, 0.1451295, 0.1554579, 0.1754828, 0.2175990, 0.3230404, 0.6209895", \
                        "0.1769256, 0.1819983, 0.1923443, 0.2123924, 0.2545773, 0.3600848, 0.6580628", \
                        "0.2102816, 0.2158492, 0.2269355, 0.2475997, 0.2900971, 0.3956695, 0.6936531", \
                        "0.3276950, 0.3350927, 0.3496756, 0.3751364, 0.4216602, 0.5290173, 0.8268483", \
                        "0.4296864, 0.4384825, 0.4559790, 0.4861943, 0.5375804, 0.6470082, 0.9452409", \
                        "0.5153439, 0.5251499, 0.5448543, 0.5788868, 0.6350036, 0.7468842, 1.0449114");
                }
                fall_transition ("catra_sdlclkp_2_CLK_GCLK_when_SCE_and_not_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0159649, 0.0188730, 0.0253886, 0.0413168, 0.0850397, 0.2164027, 0.6066358", \
                        "0.0159682, 0.0188737, 0.0253837, 0.0413171, 0.0850286, 0.2164026, 0.6066361", \
                        "0.0159663, 0.0188757, 0.0253962, 0.0413267, 0.0850306, 0.2164029, 0.6066361", \
                        "0.0159754, 0.0188931, 0.0254469, 0.0414050, 0.0850578, 0.2164049, 0.6066359", \
                        "0.0165919, 0.0194115, 0.0258426, 0.0416562, 0.0851572, 0.2164207, 0.6066371", \
                        "0.0191652, 0.0220047, 0.0281277, 0.0430965, 0.0857461, 0.2165233, 0.6066420", \
                        "0.0290478, 0.0326230, 0.0396207, 0.0538892, 0.0932124, 0.2193812, 0.6069316", \
                        "0.0378255, 0.0420211, 0.0502170, 0.0653041, 0.1020683, 0.2232360, 0.6081991", \
                        "0.0450468, 0.0496908, 0.0589003, 0.0751308, 0.1107719, 0.2272505, 0.6094077");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "SCE&GATE";
                sdf_cond : "SCE == 1'b1 && GATE == 1'b1";
                cell_rise ("catra_sdlclkp_2_CLK_GCLK_when_SCE_and_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0804387, 0.0869840, 0.1016103, 0.1347960, 0.2195024, 0.4573976, 1.1397098", \
                        "0.0843216, 0.0908569, 0.1054799, 0.1386687, 0.2233826, 0.4612864, 1.1435939", \
                        "0.0925192, 0.0990513, 0.1136651, 0.1468203, 0.2315160, 0.4694596, 1.1517854", \
                        "0.1112153, 0.1177750, 0.1323974, 0.1654764, 0.2501184, 0.4881731, 1.1705981", \
                        "0.1294677, 0.1363760, 0.1514993, 0.1849805, 0.2696832, 0.5078005, 1.1903295", \
                        "0.1443856, 0.1516012, 0.1671932, 0.2011928, 0.2861475, 0.5242590, 1.2068541", \
                        "0.1877460, 0.1965654, 0.2144984, 0.2507126, 0.3364557, 0.5748687, 1.2574571", \
                        "0.2120936, 0.2225640, 0.2434149, 0.2824996, 0.3694140, 0.6075448, 1.2903776", \
                        "0.2236140, 0.2353373, 0.2587736, 0.3011007, 0.3894744, 0.6273908, 1.3103285");
                }
                rise_transition ("catra_sdlclkp_2_CLK_GCLK_when_SCE_and_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0181750, 0.0235053, 0.0372857, 0.0755693, 0.1900388, 0.5270913, 1.4990652", \
                        "0.0181720, 0.0235008, 0.0372841, 0.0755743, 0.1900362, 0.5270913, 1.4990652", \
                        "0.0181665, 0.0235000, 0.0372823, 0.0755709, 0.1900420, 0.5270913, 1.4990652", \
                        "0.0185727, 0.0238218, 0.0375099, 0.0756867, 0.1900611, 0.5270913, 1.4990652", \
                        "0.0200282, 0.0253371, 0.0389345, 0.0765157, 0.1902291, 0.5270926, 1.4990651", \
                        "0.0214866, 0.0267972, 0.0403063, 0.0776714, 0.1906665, 0.5271012, 1.4990652", \
                        "0.0286935, 0.0340830, 0.0469413, 0.0823636, 0.1925931, 0.5277582, 1.4990673", \
                        "0.0357178, 0.0418360, 0.0549077, 0.0882339, 0.1948692, 0.5284233, 1.4994973", \
                        "0.0415013, 0.0483990, 0.0623778, 0.0945138, 0.1975160, 0.5288475, 1.4998603");
                }
                cell_fall ("catra_sdlclkp_2_CLK_GCLK_when_SCE_and_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0890862, 0.0941546, 0.1045418, 0.1246189, 0.1666830, 0.2720697, 0.5699916", \
                        "0.0947125, 0.0997843, 0.1101662, 0.1302496, 0.1723235, 0.2777128, 0.5756338", \
                        "0.1081749, 0.1132417, 0.1236183, 0.1436843, 0.1857679, 0.2911666, 0.5890935", \
                        "0.1400787, 0.1451288, 0.1554590, 0.1754823, 0.2175970, 0.3230396, 0.6209891", \
                        "0.1769271, 0.1819979, 0.1923470, 0.2123918, 0.2545786, 0.3600866, 0.6580622", \
                        "0.2102845, 0.2158523, 0.2269362, 0.2475997, 0.2900951, 0.3956687, 0.6936550", \
                        "0.3276985, 0.3350954, 0.3496756, 0.3751346, 0.4216609, 0.5290162, 0.8268466", \
                        "0.4296885, 0.4384861, 0.4559820, 0.4861921, 0.5375841, 0.6469932, 0.9452433", \
                        "0.5153441, 0.5251506, 0.5448546, 0.5788826, 0.6350045, 0.7468782, 1.0449150");
                }
                fall_transition ("catra_sdlclkp_2_CLK_GCLK_when_SCE_and_GATE") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2023926, 0.2823108, 0.6507428, 1.0753714, 1.5000000");
                    index_2("0.0005000, 0.0014389, 0.0041410, 0.0119174, 0.0342966, 0.0987008, 0.2840474");
                    values( \
                        "0.0159705, 0.0188771, 0.0253832, 0.0413134, 0.0850403, 0.2164004, 0.6066359", \
                        "0.0159733, 0.0188774, 0.0253907, 0.0413258, 0.0850380, 0.2164030, 0.6066358", \
                        "0.0159739, 0.0188771, 0.0253915, 0.0413292, 0.0850406, 0.2164032, 0.6066363", \
                        "0.0159808, 0.0188962, 0.0254438, 0.0413951, 0.0850580, 0.2164053, 0.6066359", \
                        "0.0165958, 0.0194083, 0.0258398, 0.0416484, 0.0851588, 0.2164179, 0.6066371", \
                        "0.0191642, 0.0219998, 0.0281300, 0.0430871, 0.0857637, 0.2165232, 0.6066418", \
                        "0.0290378, 0.0326097, 0.0396127, 0.0538853, 0.0932022, 0.2193808, 0.6069316", \
                        "0.0378150, 0.0420124, 0.0502171, 0.0652815, 0.1020878, 0.2232347, 0.6081990", \
                        "0.0450440, 0.0496890, 0.0588979, 0.0751422, 0.1107706, 0.2272502, 0.6094077");
                }
            }
        }
        pin ("M0") {
            direction : internal;
            internal_node : "M0";
        }
        statetable ("CLK SCE GATE", "M0") {
            table : "L L L : - : H, L L H : - : L, L H - : - : L, H - - : - : N";
        }
    }
}
