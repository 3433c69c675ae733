/* Test input for the timed-path and mapping checks, the cells of paths_small.lib with
   ebufn_4 added. The tables are made up, self-consistent and not measured; they stand
   for no process or corner. */
library ("warmvt_sky130_fd_sc_hd__paths_chain") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_voltage : 0.5;
    nom_temperature : 25.0;
    operating_conditions ("paths_chain") {
        process : 1.0;
        voltage : 0.5;
        temperature : 25.0;
    }
    default_operating_conditions : "paths_chain";
    voltage_map (VPWR, 0.5);
    voltage_map (VGND, 0.0);
    voltage_map (VPB, 0.5);
    voltage_map (VNB, 0.0);
    lu_table_template ("delay_3x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.4, 3.2");
        index_2 ("0.001, 0.005, 0.02, 0.08");
    }

    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 15.0144;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0150;
            rise_capacitance : 0.0160;
            fall_capacitance : 0.0140;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.052364, 0.080230, 0.169460, 0.497921", \
                            "0.141000, 0.183249, 0.298498, 0.678997", \
                            "0.789912, 0.872842, 1.061684, 1.589368");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.031500, 0.067500, 0.202500, 0.742500", \
                            "0.049000, 0.085000, 0.220000, 0.760000", \
                            "0.189000, 0.225000, 0.360000, 0.900000");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.035243, 0.054487, 0.116474, 0.345447", \
                            "0.095500, 0.124333, 0.203666, 0.467331", \
                            "0.537441, 0.593395, 0.721789, 1.083579");
                }
                fall_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.023000, 0.047000, 0.137000, 0.497000", \
                            "0.037000, 0.061000, 0.151000, 0.511000", \
                            "0.149000, 0.173000, 0.263000, 0.623000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand3_2") {
        area : 11.2608;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0045;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0046;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0044;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B&C)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.068073, 0.104299, 0.220298, 0.647297", \
                            "0.183300, 0.238224, 0.388047, 0.882696", \
                            "1.026886, 1.134695, 1.380189, 2.066178");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.040950, 0.087750, 0.263250, 0.965250", \
                            "0.063700, 0.110500, 0.286000, 0.988000", \
                            "0.245700, 0.292500, 0.468000, 1.170000");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.045816, 0.070833, 0.151416, 0.449081", \
                            "0.124150, 0.161633, 0.264766, 0.607530", \
                            "0.698673, 0.771414, 0.938326, 1.408653");
                }
                fall_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.029900, 0.061100, 0.178100, 0.646100", \
                            "0.048100, 0.079300, 0.196300, 0.664300", \
                            "0.193700, 0.224900, 0.341900, 0.809900");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.065455, 0.100288, 0.211825, 0.622401", \
                            "0.176250, 0.229061, 0.373122, 0.848746", \
                            "0.987390, 1.091052, 1.327105, 1.986710");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.039375, 0.084375, 0.253125, 0.928125", \
                            "0.061250, 0.106250, 0.275000, 0.950000", \
                            "0.236250, 0.281250, 0.450000, 1.125000");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.044054, 0.068109, 0.145592, 0.431809", \
                            "0.119375, 0.155416, 0.254583, 0.584164", \
                            "0.671801, 0.741744, 0.902236, 1.354474");
                }
                fall_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.028750, 0.058750, 0.171250, 0.621250", \
                            "0.046250, 0.076250, 0.188750, 0.638750", \
                            "0.186250, 0.216250, 0.328750, 0.778750");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.062837, 0.096276, 0.203352, 0.597505", \
                            "0.169200, 0.219899, 0.358198, 0.814796", \
                            "0.947894, 1.047410, 1.274021, 1.907242");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.037800, 0.081000, 0.243000, 0.891000", \
                            "0.058800, 0.102000, 0.264000, 0.912000", \
                            "0.226800, 0.270000, 0.432000, 1.080000");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.042292, 0.065384, 0.139769, 0.414536", \
                            "0.114600, 0.149200, 0.244399, 0.560797", \
                            "0.644929, 0.712074, 0.866147, 1.300295");
                }
                fall_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.027600, 0.056400, 0.164400, 0.596400", \
                            "0.044400, 0.073200, 0.181200, 0.613200", \
                            "0.178800, 0.207600, 0.315600, 0.747600");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0020;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("X") {
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.112121, 0.170743, 0.385487, 1.234974", \
                            "0.158000, 0.221416, 0.444833, 1.311666", \
                            "0.504971, 0.581947, 0.829895, 1.745789");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.053500, 0.141500, 0.471500, 1.791500", \
                            "0.064000, 0.152000, 0.482000, 1.802000", \
                            "0.148000, 0.236000, 0.566000, 1.886000");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.132828, 0.180325, 0.351649, 1.024298", \
                            "0.201000, 0.254889, 0.437777, 1.133554", \
                            "0.719627, 0.791596, 1.007193, 1.768386");
                }
                fall_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.042000, 0.106000, 0.346000, 1.306000", \
                            "0.049000, 0.113000, 0.353000, 1.313000", \
                            "0.105000, 0.169000, 0.409000, 1.369000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__ebufn_4") {
        area : 16.2656;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025;
            rise_capacitance : 0.0026;
            fall_capacitance : 0.0024;
        }
        pin ("TE_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0070;
            rise_capacitance : 0.0074;
            fall_capacitance : 0.0066;
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0053;
            rise_capacitance : 0.0050;
            fall_capacitance : 0.0056;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.157028, 0.178742, 0.260170, 0.585880", \
                            "0.231358, 0.253590, 0.336960, 0.670440", \
                            "0.825994, 0.852370, 0.951280, 1.346920");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.047070, 0.078750, 0.197550, 0.672750", \
                            "0.055120, 0.086800, 0.205600, 0.680800", \
                            "0.119520, 0.151200, 0.270000, 0.745200");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.139484, 0.155823, 0.217090, 0.462160", \
                            "0.198386, 0.215130, 0.277920, 0.529080", \
                            "0.669598, 0.689590, 0.764560, 1.064440");
                }
                fall_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.037730, 0.061250, 0.149450, 0.502250", \
                            "0.043680, 0.067200, 0.155400, 0.508200", \
                            "0.091280, 0.114800, 0.203000, 0.555800");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : negative_unate;
                timing_type : three_state_enable;
                cell_rise ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.106087, 0.128232, 0.211280, 0.543470", \
                            "0.159052, 0.181660, 0.266440, 0.605560", \
                            "0.582776, 0.609080, 0.707720, 1.102280");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.050490, 0.082650, 0.203250, 0.685650", \
                            "0.060640, 0.092800, 0.213400, 0.695800", \
                            "0.141840, 0.174000, 0.294600, 0.777000");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.081822, 0.098510, 0.161090, 0.411410", \
                            "0.128456, 0.145480, 0.209320, 0.464680", \
                            "0.501528, 0.521240, 0.595160, 0.890840");
                }
                fall_transition ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.041020, 0.064900, 0.154450, 0.512650", \
                            "0.048370, 0.072250, 0.161800, 0.520000", \
                            "0.107170, 0.131050, 0.220600, 0.578800");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                cell_rise ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.067782, 0.071112, 0.083600, 0.133550", \
                            "0.109450, 0.112850, 0.125600, 0.176600", \
                            "0.442790, 0.446750, 0.461600, 0.521000");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.4, 3.2");
                    index_2 ("0.001, 0.005, 0.02, 0.08");
                    values ("0.062812, 0.065660, 0.076340, 0.119060", \
                            "0.098526, 0.101430, 0.112320, 0.155880", \
                            "0.384238, 0.387590, 0.400160, 0.450440");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
            }
        }
    }
}
