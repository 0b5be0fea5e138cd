/* Made-up values for the writer and reader tests, from no simulation */
/* Written by write_library from sample_library in src/liberty/sample.rs */
library ("upkeep_sigma_sample") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.000000000, "pf");
    input_threshold_pct_rise : 50.00000000;
    input_threshold_pct_fall : 50.00000000;
    output_threshold_pct_rise : 50.00000000;
    output_threshold_pct_fall : 50.00000000;
    slew_lower_threshold_pct_rise : 20.00000000;
    slew_lower_threshold_pct_fall : 20.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_derate_from_library : 1.000000000;
    default_max_transition : 1.500000000;
    nom_process : 1.000000000;
    nom_voltage : 1.800000000;
    nom_temperature : 25.00000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.000000000;
        voltage : 1.800000000;
        temperature : 25.00000000;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.800000000);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.800000000);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_template_3x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    power_lut_template ("power_template_3x4") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    cell ("sample_clkinv") {
        area : 16.26560000;
        cell_leakage_power : 0.006850000000;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.009400000000;
        }
        leakage_power () {
            when : "!A";
            value : 0.004300000000;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.02015000000;
            rise_capacitance : 0.02150000000;
            fall_capacitance : 0.01880000000;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            max_transition : 1.490000000;
            max_capacitance : 0.09000000000;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.01755400000, 0.03193200000, 0.09766000000, 0.3852200000", \
                        "0.03157000000, 0.04606000000, 0.1123000000, 0.4021000000", \
                        "0.1191700000, 0.1343600000, 0.2038000000, 0.5076000000");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.01515400000, 0.02673200000, 0.07966000000, 0.3112200000", \
                        "0.02917000000, 0.04086000000, 0.09430000000, 0.3281000000", \
                        "0.1167700000, 0.1291600000, 0.1858000000, 0.4336000000");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.01545400000, 0.04313200000, 0.1696600000, 0.7232200000", \
                        "0.02947000000, 0.05726000000, 0.1843000000, 0.7401000000", \
                        "0.1170700000, 0.1455600000, 0.2758000000, 0.8456000000");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.01360400000, 0.03533200000, 0.1346600000, 0.5692200000", \
                        "0.02762000000, 0.04946000000, 0.1493000000, 0.5861000000", \
                        "0.1152200000, 0.1377600000, 0.2408000000, 0.6916000000");
                }
                ocv_sigma_cell_rise ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0007195500000, 0.001307900000, 0.003997500000, 0.01576450000", \
                        "0.001293550000, 0.001881900000, 0.004571500000, 0.01633850000", \
                        "0.004881050000, 0.005469400000, 0.008159000000, 0.01992600000");
                }
                ocv_sigma_cell_rise ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001112600000, 0.001858800000, 0.005270000000, 0.02019400000", \
                        "0.001840600000, 0.002586800000, 0.005998000000, 0.02092200000", \
                        "0.006390600000, 0.007136800000, 0.01054800000, 0.02547200000");
                }
                ocv_sigma_cell_fall ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0005605500000, 0.0009879000000, 0.002941500000, 0.01148850000", \
                        "0.001078550000, 0.001505900000, 0.003459500000, 0.01200650000", \
                        "0.004316050000, 0.004743400000, 0.006697000000, 0.01524400000");
                }
                ocv_sigma_cell_fall ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0009423500000, 0.001508300000, 0.004095500000, 0.01541450000", \
                        "0.001628350000, 0.002194300000, 0.004781500000, 0.01610050000", \
                        "0.005915850000, 0.006481800000, 0.009069000000, 0.02038800000");
                }
                ocv_sigma_rise_transition ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0005098500000, 0.001422300000, 0.005593500000, 0.02384250000", \
                        "0.0009718500000, 0.001884300000, 0.006055500000, 0.02430450000", \
                        "0.003859350000, 0.004771800000, 0.008943000000, 0.02719200000");
                }
                ocv_sigma_rise_transition ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0009107000000, 0.002182600000, 0.007997000000, 0.03343500000", \
                        "0.001554700000, 0.002826600000, 0.008641000000, 0.03407900000", \
                        "0.005579700000, 0.006851600000, 0.01266600000, 0.03810400000");
                }
                ocv_sigma_fall_transition ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0004216000000, 0.001094300000, 0.004169500000, 0.01762350000", \
                        "0.0008556000000, 0.001528300000, 0.004603500000, 0.01805750000", \
                        "0.003568100000, 0.004240800000, 0.007316000000, 0.02077000000");
                }
                ocv_sigma_fall_transition ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0007984000000, 0.001753200000, 0.006118000000, 0.02521400000", \
                        "0.001414400000, 0.002369200000, 0.006734000000, 0.02583000000", \
                        "0.005264400000, 0.006219200000, 0.01058400000, 0.02968000000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.06200000000, 0.06760000000, 0.09320000000, 0.2052000000", \
                        "0.06280000000, 0.06840000000, 0.09400000000, 0.2060000000", \
                        "0.06780000000, 0.07340000000, 0.09900000000, 0.2110000000");
                }
                fall_power ("power_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("-0.02390000000, -0.02950000000, -0.05510000000, -0.1671000000", \
                        "-0.02430000000, -0.02990000000, -0.05550000000, -0.1675000000", \
                        "-0.02680000000, -0.03240000000, -0.05800000000, -0.1700000000");
                }
            }
        }
    }
    cell ("sample_xnor2") {
        area : 7.507200000;
        cell_leakage_power : 0.003475000000;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        leakage_power () {
            when : "!A&!B";
            value : 0.002100000000;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.003700000000;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.002900000000;
        }
        leakage_power () {
            when : "A&B";
            value : 0.005200000000;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.004450000000;
            rise_capacitance : 0.004600000000;
            fall_capacitance : 0.004300000000;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.004400000000;
            rise_capacitance : 0.004700000000;
            fall_capacitance : 0.004100000000;
            max_transition : 1.500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            max_transition : 1.490000000;
            max_capacitance : 0.07000000000;
            function : "(!(A^B))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "B";
                sdf_cond : "B";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02984180000, 0.05428440000, 0.1660220000, 0.6548740000", \
                        "0.05366900000, 0.07830200000, 0.1909100000, 0.6835700000", \
                        "0.2025890000, 0.2284120000, 0.3464600000, 0.8629200000");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02576180000, 0.04544440000, 0.1354220000, 0.5290740000", \
                        "0.04958900000, 0.06946200000, 0.1603100000, 0.5577700000", \
                        "0.1985090000, 0.2195720000, 0.3158600000, 0.7371200000");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02627180000, 0.07332440000, 0.2884220000, 1.229474000", \
                        "0.05009900000, 0.09734200000, 0.3133100000, 1.258170000", \
                        "0.1990190000, 0.2474520000, 0.4688600000, 1.437520000");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02312680000, 0.06006440000, 0.2289220000, 0.9676740000", \
                        "0.04695400000, 0.08408200000, 0.2538100000, 0.9963700000", \
                        "0.1958740000, 0.2341920000, 0.4093600000, 1.175720000");
                }
                ocv_sigma_cell_rise ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001223235000, 0.002223430000, 0.006795750000, 0.02679965000", \
                        "0.002199035000, 0.003199230000, 0.007771550000, 0.02777545000", \
                        "0.008297785000, 0.009297980000, 0.01387030000, 0.03387420000");
                }
                ocv_sigma_cell_rise ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001751420000, 0.003019960000, 0.008819000000, 0.03418980000", \
                        "0.002989020000, 0.004257560000, 0.01005660000, 0.03542740000", \
                        "0.01072402000, 0.01199256000, 0.01779160000, 0.04316240000");
                }
                ocv_sigma_cell_fall ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0009529350000, 0.001679430000, 0.005000550000, 0.01953045000", \
                        "0.001833535000, 0.002560030000, 0.005881150000, 0.02041105000", \
                        "0.007337285000, 0.008063780000, 0.01138490000, 0.02591480000");
                }
                ocv_sigma_cell_fall ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001461995000, 0.002424110000, 0.006822350000, 0.02606465000", \
                        "0.002628195000, 0.003590310000, 0.007988550000, 0.02723085000", \
                        "0.009916945000, 0.01087906000, 0.01527730000, 0.03451960000");
                }
                ocv_sigma_rise_transition ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0008667450000, 0.002417910000, 0.009508950000, 0.04053225000", \
                        "0.001652145000, 0.003203310000, 0.01029435000, 0.04131765000", \
                        "0.006560895000, 0.008112060000, 0.01520310000, 0.04622640000");
                }
                ocv_sigma_rise_transition ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001408190000, 0.003570420000, 0.01345490000, 0.05669950000", \
                        "0.002502990000, 0.004665220000, 0.01454970000, 0.05779430000", \
                        "0.009345490000, 0.01150772000, 0.02139220000, 0.06463680000");
                }
                ocv_sigma_fall_transition ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0007167200000, 0.001860310000, 0.007088150000, 0.02995995000", \
                        "0.001454520000, 0.002598110000, 0.007825950000, 0.03069775000", \
                        "0.006065770000, 0.007209360000, 0.01243720000, 0.03530900000");
                }
                ocv_sigma_fall_transition ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001217280000, 0.002840440000, 0.01026060000, 0.04272380000", \
                        "0.002264480000, 0.003887640000, 0.01130780000, 0.04377100000", \
                        "0.008809480000, 0.01043264000, 0.01785280000, 0.05031600000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!B";
                sdf_cond : "!B";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.03335260000, 0.06067080000, 0.1855540000, 0.7319180000", \
                        "0.05998300000, 0.08751400000, 0.2133700000, 0.7639900000", \
                        "0.2264230000, 0.2552840000, 0.3872200000, 0.9644400000");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02879260000, 0.05079080000, 0.1513540000, 0.5913180000", \
                        "0.05542300000, 0.07763400000, 0.1791700000, 0.6233900000", \
                        "0.2218630000, 0.2454040000, 0.3530200000, 0.8238400000");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02936260000, 0.08195080000, 0.3223540000, 1.374118000", \
                        "0.05599300000, 0.1087940000, 0.3501700000, 1.406190000", \
                        "0.2224330000, 0.2765640000, 0.5240200000, 1.606640000");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02584760000, 0.06713080000, 0.2558540000, 1.081518000", \
                        "0.05247800000, 0.09397400000, 0.2836700000, 1.113590000", \
                        "0.2189180000, 0.2617440000, 0.4575200000, 1.314040000");
                }
                ocv_sigma_cell_rise ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001367145000, 0.002485010000, 0.007595250000, 0.02995255000", \
                        "0.002457745000, 0.003575610000, 0.008685850000, 0.03104315000", \
                        "0.009273995000, 0.01039186000, 0.01550210000, 0.03785940000");
                }
                ocv_sigma_cell_rise ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001933940000, 0.003351720000, 0.009833000000, 0.03818860000", \
                        "0.003317140000, 0.004734920000, 0.01121620000, 0.03957180000", \
                        "0.01196214000, 0.01337992000, 0.01986120000, 0.04821680000");
                }
                ocv_sigma_cell_fall ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001065045000, 0.001877010000, 0.005588850000, 0.02182815000", \
                        "0.002049245000, 0.002861210000, 0.006573050000, 0.02281235000", \
                        "0.008200495000, 0.009012460000, 0.01272430000, 0.02896360000");
                }
                ocv_sigma_cell_fall ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001610465000, 0.002685770000, 0.007601450000, 0.02910755000", \
                        "0.002913865000, 0.003989170000, 0.008904850000, 0.03041095000", \
                        "0.01106011500, 0.01213542000, 0.01705110000, 0.03855720000");
                }
                ocv_sigma_rise_transition ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0009687150000, 0.002702370000, 0.01062765000, 0.04530075000", \
                        "0.001846515000, 0.003580170000, 0.01150545000, 0.04617855000", \
                        "0.007332765000, 0.009066420000, 0.01699170000, 0.05166480000");
                }
                ocv_sigma_rise_transition ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001550330000, 0.003966940000, 0.01501430000, 0.06334650000", \
                        "0.002773930000, 0.005190540000, 0.01623790000, 0.06457010000", \
                        "0.01042143000, 0.01283804000, 0.02388540000, 0.07221760000");
                }
                ocv_sigma_fall_transition ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0008010400000, 0.002079170000, 0.007922050000, 0.03348465000", \
                        "0.001625640000, 0.002903770000, 0.008746650000, 0.03430925000", \
                        "0.006779390000, 0.008057520000, 0.01390040000, 0.03946300000");
                }
                ocv_sigma_fall_transition ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001336960000, 0.003151080000, 0.01144420000, 0.04772660000", \
                        "0.002507360000, 0.004321480000, 0.01261460000, 0.04889700000", \
                        "0.009822360000, 0.01163648000, 0.01992960000, 0.05621200000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.03159720000, 0.05747760000, 0.1757880000, 0.6933960000", \
                        "0.05682600000, 0.08290800000, 0.2021400000, 0.7237800000", \
                        "0.2145060000, 0.2418480000, 0.3668400000, 0.9136800000");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02727720000, 0.04811760000, 0.1433880000, 0.5601960000", \
                        "0.05250600000, 0.07354800000, 0.1697400000, 0.5905800000", \
                        "0.2101860000, 0.2324880000, 0.3344400000, 0.7804800000");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02781720000, 0.07763760000, 0.3053880000, 1.301796000", \
                        "0.05304600000, 0.1030680000, 0.3317400000, 1.332180000", \
                        "0.2107260000, 0.2620080000, 0.4964400000, 1.522080000");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02448720000, 0.06359760000, 0.2423880000, 1.024596000", \
                        "0.04971600000, 0.08902800000, 0.2687400000, 1.054980000", \
                        "0.2073960000, 0.2479680000, 0.4334400000, 1.244880000");
                }
                ocv_sigma_cell_rise ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001295190000, 0.002354220000, 0.007195500000, 0.02837610000", \
                        "0.002328390000, 0.003387420000, 0.008228700000, 0.02940930000", \
                        "0.008785890000, 0.009844920000, 0.01468620000, 0.03586680000");
                }
                ocv_sigma_cell_rise ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001842680000, 0.003185840000, 0.009326000000, 0.03618920000", \
                        "0.003153080000, 0.004496240000, 0.01063640000, 0.03749960000", \
                        "0.01134308000, 0.01268624000, 0.01882640000, 0.04568960000");
                }
                ocv_sigma_cell_fall ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001008990000, 0.001778220000, 0.005294700000, 0.02067930000", \
                        "0.001941390000, 0.002710620000, 0.006227100000, 0.02161170000", \
                        "0.007768890000, 0.008538120000, 0.01205460000, 0.02743920000");
                }
                ocv_sigma_cell_fall ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001536230000, 0.002554940000, 0.007211900000, 0.02758610000", \
                        "0.002771030000, 0.003789740000, 0.008446700000, 0.02882090000", \
                        "0.01048853000, 0.01150724000, 0.01616420000, 0.03653840000");
                }
                ocv_sigma_rise_transition ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0009177300000, 0.002560140000, 0.01006830000, 0.04291650000", \
                        "0.001749330000, 0.003391740000, 0.01089990000, 0.04374810000", \
                        "0.006946830000, 0.008589240000, 0.01609740000, 0.04894560000");
                }
                ocv_sigma_rise_transition ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001479260000, 0.003768680000, 0.01423460000, 0.06002300000", \
                        "0.002638460000, 0.004927880000, 0.01539380000, 0.06118220000", \
                        "0.009883460000, 0.01217288000, 0.02263880000, 0.06842720000");
                }
                ocv_sigma_fall_transition ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0007588800000, 0.001969740000, 0.007505100000, 0.03172230000", \
                        "0.001540080000, 0.002750940000, 0.008286300000, 0.03250350000", \
                        "0.006422580000, 0.007633440000, 0.01316880000, 0.03738600000");
                }
                ocv_sigma_fall_transition ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001277120000, 0.002995760000, 0.01085240000, 0.04522520000", \
                        "0.002385920000, 0.004104560000, 0.01196120000, 0.04633400000", \
                        "0.009315920000, 0.01103456000, 0.01889120000, 0.05326400000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A";
                sdf_cond : "!A";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.03686340000, 0.06705720000, 0.2050860000, 0.8089620000", \
                        "0.06629700000, 0.09672600000, 0.2358300000, 0.8444100000", \
                        "0.2502570000, 0.2821560000, 0.4279800000, 1.065960000");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.03182340000, 0.05613720000, 0.1672860000, 0.6535620000", \
                        "0.06125700000, 0.08580600000, 0.1980300000, 0.6890100000", \
                        "0.2452170000, 0.2712360000, 0.3901800000, 0.9105600000");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.03245340000, 0.09057720000, 0.3562860000, 1.518762000", \
                        "0.06188700000, 0.1202460000, 0.3870300000, 1.554210000", \
                        "0.2458470000, 0.3056760000, 0.5791800000, 1.775760000");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02856840000, 0.07419720000, 0.2827860000, 1.195362000", \
                        "0.05800200000, 0.1038660000, 0.3135300000, 1.230810000", \
                        "0.2419620000, 0.2892960000, 0.5056800000, 1.452360000");
                }
                ocv_sigma_cell_rise ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001511055000, 0.002746590000, 0.008394750000, 0.03310545000", \
                        "0.002716455000, 0.003951990000, 0.009600150000, 0.03431085000", \
                        "0.01025020500, 0.01148574000, 0.01713390000, 0.04184460000");
                }
                ocv_sigma_cell_rise ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.002116460000, 0.003683480000, 0.01084700000, 0.04218740000", \
                        "0.003645260000, 0.005212280000, 0.01237580000, 0.04371620000", \
                        "0.01320026000, 0.01476728000, 0.02193080000, 0.05327120000");
                }
                ocv_sigma_cell_fall ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001177155000, 0.002074590000, 0.006177150000, 0.02412585000", \
                        "0.002264955000, 0.003162390000, 0.007264950000, 0.02521365000", \
                        "0.009063705000, 0.009961140000, 0.01406370000, 0.03201240000");
                }
                ocv_sigma_cell_fall ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001758935000, 0.002947430000, 0.008380550000, 0.03215045000", \
                        "0.003199535000, 0.004388030000, 0.009821150000, 0.03359105000", \
                        "0.01220328500, 0.01339178000, 0.01882490000, 0.04259480000");
                }
                ocv_sigma_rise_transition ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001070685000, 0.002986830000, 0.01174635000, 0.05006925000", \
                        "0.002040885000, 0.003957030000, 0.01271655000, 0.05103945000", \
                        "0.008104635000, 0.01002078000, 0.01878030000, 0.05710320000");
                }
                ocv_sigma_rise_transition ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001692470000, 0.004363460000, 0.01657370000, 0.06999350000", \
                        "0.003044870000, 0.005715860000, 0.01792610000, 0.07134590000", \
                        "0.01149737000, 0.01416836000, 0.02637860000, 0.07979840000");
                }
                ocv_sigma_fall_transition ("delay_template_3x4") {
                    sigma_type : "early";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.0008853600000, 0.002298030000, 0.008755950000, 0.03700935000", \
                        "0.001796760000, 0.003209430000, 0.009667350000, 0.03792075000", \
                        "0.007493010000, 0.008905680000, 0.01536360000, 0.04361700000");
                }
                ocv_sigma_fall_transition ("delay_template_3x4") {
                    sigma_type : "late";
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.001456640000, 0.003461720000, 0.01262780000, 0.05272940000", \
                        "0.002750240000, 0.004755320000, 0.01392140000, 0.05402300000", \
                        "0.01083524000, 0.01284032000, 0.02200640000, 0.06210800000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02480000000, 0.02704000000, 0.03728000000, 0.08208000000", \
                        "0.02512000000, 0.02736000000, 0.03760000000, 0.08240000000", \
                        "0.02712000000, 0.02936000000, 0.03960000000, 0.08440000000");
                }
                fall_power ("power_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("-0.009560000000, -0.01180000000, -0.02204000000, -0.06684000000", \
                        "-0.009720000000, -0.01196000000, -0.02220000000, -0.06700000000", \
                        "-0.01072000000, -0.01296000000, -0.02320000000, -0.06800000000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("0.02790000000, 0.03042000000, 0.04194000000, 0.09234000000", \
                        "0.02826000000, 0.03078000000, 0.04230000000, 0.09270000000", \
                        "0.03051000000, 0.03303000000, 0.04455000000, 0.09495000000");
                }
                fall_power ("power_template_3x4") {
                    index_1 ("0.01000000000, 0.05000000000, 0.3000000000");
                    index_2 ("0.0005000000000, 0.004000000000, 0.02000000000, 0.09000000000");
                    values ("-0.01075500000, -0.01327500000, -0.02479500000, -0.07519500000", \
                        "-0.01093500000, -0.01345500000, -0.02497500000, -0.07537500000", \
                        "-0.01206000000, -0.01458000000, -0.02610000000, -0.07650000000");
                }
            }
        }
    }
}
