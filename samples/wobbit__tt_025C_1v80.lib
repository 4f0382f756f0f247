library ("wobbit__tt_025C_1v80") {
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    bus_naming_style : "%s[%d]" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    leakage_power_unit : "1nW" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1.0000000000, "pf") ;
    default_max_transition : 1.5000000000 ;
    default_operating_conditions : "tt_025C_1v80" ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000 ;
        process : 1.0000000000 ;
        temperature : 25.000000000 ;
        tree_type : "balanced_tree" ;
    }
    voltage_map ("VSS", 0.0000000000) ;
    voltage_map ("KAPWR", 1.8000000000) ;
    voltage_map ("LOWLVPWR", 1.8000000000) ;
    voltage_map ("VGND", 0.0000000000) ;
    voltage_map ("VNB", 0.0000000000) ;
    voltage_map ("VPB", 1.8000000000) ;
    voltage_map ("VPWR", 1.8000000000) ;
    voltage_map ("VPWRIN", 1.8000000000) ;
    input_threshold_pct_fall : 50.000000000 ;
    input_threshold_pct_rise : 50.000000000 ;
    nom_process : 1.0000000000 ;
    nom_temperature : 25.000000000 ;
    nom_voltage : 1.8000000000 ;
    output_threshold_pct_fall : 50.000000000 ;
    output_threshold_pct_rise : 50.000000000 ;
    slew_derate_from_library : 1.0000000000 ;
    slew_lower_threshold_pct_fall : 20.000000000 ;
    slew_lower_threshold_pct_rise : 20.000000000 ;
    slew_upper_threshold_pct_fall : 80.00000000 ;
    slew_upper_threshold_pct_rise : 80.00000000 ;
    lu_table_template ("wobbit_inv_1") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
        index_2 ("0.0005, 0.00089033, 0.00128066, 0.00228042, 0.0027803, 0.00328018, 0.00456053, 0.00584088, 0.00840158, 0.0149603, 0.0215191, 0.0383182, 0.0551173, 0.0981452, 0.141173") ;
    }
    lu_table_template ("wobbit_nand2_2") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
        index_2 ("0.0005, 0.00143588, 0.00210779, 0.00277971, 0.00412353, 0.0060531, 0.00798266, 0.0118418, 0.0173831, 0.0229244, 0.034007, 0.0658337, 0.0976603, 0.189059, 0.280458") ;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000 ;
        cell_footprint : "sky130_fd_sc_hd__inv" ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : "input" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            capacitance : 0.002056422 ;
            rise_capacitance : 0.002056589 ;
            fall_capacitance : 0.002056256 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A)" ;
            power_down_function : "(!VPWR + VGND)" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            max_capacitance : 0.1411995 ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("wobbit_inv_1") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00089033, 0.00128066, 0.00228042, 0.0027803, 0.00328018, 0.00456053, 0.00584088, 0.00840158, 0.0149603, 0.0215191, 0.0383182, 0.0551173, 0.0981452, 0.141173") ;
                    values ("0.01720628, 0.02055673, 0.02380306, 0.03181982, 0.03572429, 0.03958353, 0.04933929, 0.05898118, 0.07809436, 0.1266654, 0.1750596, 0.2988164, 0.4224908, 0.7391748, 1.055826", \
                        "0.02295455, 0.02609918, 0.02921379, 0.03707941, 0.04096447, 0.04482399, 0.05462031, 0.06432401, 0.08355593, 0.1323289, 0.1808363, 0.3047259, 0.428459, 0.7452058, 1.061877", \
                        "0.02960175, 0.03303501, 0.03604526, 0.04374706, 0.04758145, 0.05140384, 0.06114895, 0.07083856, 0.0900889, 0.1389629, 0.1875459, 0.3115498, 0.4353396, 0.752151, 1.068856", \
                        "0.0349563, 0.03921675, 0.04288862, 0.05064996, 0.05444071, 0.05822835, 0.06790999, 0.07756233, 0.09678492, 0.1456793, 0.1943116, 0.3183974, 0.4422337, 0.759102, 1.075827", \
                        "0.04534565, 0.05097343, 0.0557924, 0.06599621, 0.07036463, 0.0743464, 0.08389832, 0.0934617, 0.1125782, 0.1614047, 0.2100564, 0.3342427, 0.4581544, 0.7751282, 1.091907", \
                        "0.0541001, 0.06091539, 0.06673761, 0.07900705, 0.08423139, 0.08904244, 0.1000177, 0.1096318, 0.1286466, 0.1773451, 0.2259642, 0.3501719, 0.4741253, 0.7911743, 1.107995", \
                        "0.07099508, 0.08009309, 0.08787112, 0.1042203, 0.1111514, 0.1175161, 0.1319427, 0.1444853, 0.1660269, 0.2145404, 0.2630205, 0.387133, 0.5111006, 0.8282365, 1.145123", \
                        "0.08542003, 0.09635234, 0.1057409, 0.1255277, 0.133918, 0.1416154, 0.1590336, 0.1741253, 0.1999085, 0.2520617, 0.3003938, 0.4243309, 0.5482479, 0.8653867, 1.182302", \
                        "0.100402, 0.113074, 0.124019, 0.1472063, 0.1570625, 0.1661127, 0.1865826, 0.2042984, 0.2344789, 0.2946541, 0.3436883, 0.4673979, 0.5912178, 0.9082937, 1.225219", \
                        "0.1143049, 0.1284373, 0.1407073, 0.1668471, 0.1779974, 0.1882485, 0.2114567, 0.2315468, 0.2657307, 0.3336098, 0.3871004, 0.5106167, 0.6343196, 0.9512869, 1.268184", \
                        "0.1401416, 0.1566663, 0.1711209, 0.2022057, 0.215564, 0.2278813, 0.255862, 0.280137, 0.3214664, 0.4032618, 0.467241, 0.5973485, 0.7207987, 1.037471, 1.354272", \
                        "0.1679232, 0.186665, 0.203147, 0.2388643, 0.254322, 0.2686207, 0.301247, 0.3296619, 0.3781675, 0.4741879, 0.5490307, 0.6970465, 0.8207954, 1.137067, 1.453702", \
                        "0.1943747, 0.214975, 0.2331556, 0.2727655, 0.2899969, 0.3059797, 0.3425934, 0.3746111, 0.4294485, 0.5382532, 0.62299, 0.7898226, 0.9210236, 1.236885, 1.553312", \
                        "0.2199206, 0.2421368, 0.2617945, 0.30479, 0.3235652, 0.341019, 0.3811319, 0.4163412, 0.4768556, 0.5973196, 0.6911888, 0.8755506, 1.019536, 1.336883, 1.653042", \
                        "0.2448077, 0.2684583, 0.2894326, 0.3354437, 0.3555932, 0.3743584, 0.4175985, 0.4556778, 0.5213403, 0.6525448, 0.7549261, 0.9557648, 1.112098, 1.437018, 1.752939") ;
                }
                rise_transition ("wobbit_inv_1") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00089033, 0.00128066, 0.00228042, 0.0027803, 0.00328018, 0.00456053, 0.00584088, 0.00840158, 0.0149603, 0.0215191, 0.0383182, 0.0551173, 0.0981452, 0.141173") ;
                    values ("0.01130151, 0.01539454, 0.01950088, 0.02999344, 0.03523823, 0.0404817, 0.05391472, 0.067345, 0.09420497, 0.1629972, 0.2317883, 0.4079831, 0.584177, 1.035465, 1.486752", \
                        "0.01163839, 0.01541501, 0.01950023, 0.02999666, 0.03524185, 0.04048524, 0.05391634, 0.06734445, 0.09420624, 0.162997, 0.2317892, 0.4079835, 0.5841771, 1.035465, 1.486752", \
                        "0.01436625, 0.01734968, 0.02069909, 0.030151, 0.03524168, 0.04048508, 0.05391634, 0.06734471, 0.09420625, 0.1629971, 0.2317892, 0.4079832, 0.5841771, 1.035465, 1.486752", \
                        "0.01793989, 0.02037468, 0.02322437, 0.03169579, 0.03631474, 0.04110096, 0.0539172, 0.06734544, 0.09420625, 0.1629977, 0.2317892, 0.4079834, 0.5841772, 1.035465, 1.486752", \
                        "0.02356039, 0.02737215, 0.03074112, 0.03768884, 0.04151285, 0.04558784, 0.05681458, 0.06883128, 0.09432123, 0.1629971, 0.2317893, 0.4079833, 0.5841772, 1.035465, 1.486752", \
                        "0.02873619, 0.03314999, 0.03699032, 0.04536962, 0.04872803, 0.05220114, 0.0620807, 0.07295116, 0.09655453, 0.1629973, 0.2317893, 0.4079833, 0.5841772, 1.035465, 1.486752", \
                        "0.03911868, 0.04491813, 0.04983641, 0.06025416, 0.06476007, 0.06896356, 0.07877367, 0.08752474, 0.1074214, 0.1667299, 0.2321357, 0.4079836, 0.584177, 1.035465, 1.486752", \
                        "0.04791024, 0.0550019, 0.06097752, 0.07342619, 0.07871344, 0.08359605, 0.09483317, 0.1048624, 0.1228457, 0.1760875, 0.2369033, 0.4079832, 0.5841772, 1.035465, 1.486752", \
                        "0.05677013, 0.06519948, 0.07230875, 0.08700946, 0.09318322, 0.0988437, 0.1117205, 0.1230437, 0.1429652, 0.1910687, 0.247137, 0.4094319, 0.5841772, 1.035465, 1.486752", \
                        "0.06473678, 0.07432785, 0.08246418, 0.09929094, 0.1063237, 0.1127457, 0.1272386, 0.139851, 0.1617521, 0.20902, 0.2608575, 0.4149542, 0.5844256, 1.035465, 1.486752", \
                        "0.07903308, 0.09052261, 0.1004053, 0.1210462, 0.1296834, 0.1375476, 0.1551605, 0.1702962, 0.1961199, 0.2490142, 0.2952325, 0.4346578, 0.5930874, 1.035465, 1.486752", \
                        "0.09393353, 0.1071003, 0.1185892, 0.1429389, 0.1532131, 0.1625815, 0.1835461, 0.2014618, 0.23169, 0.2921008, 0.341314, 0.4671223, 0.614113, 1.03674, 1.486752", \
                        "0.1078538, 0.1223494, 0.1351345, 0.1625898, 0.1742875, 0.1849928, 0.2090176, 0.2295434, 0.2640047, 0.331808, 0.3859303, 0.506596, 0.6433052, 1.046255, 1.486752", \
                        "0.121155, 0.1367407, 0.1506054, 0.1807032, 0.1936438, 0.2055329, 0.2323322, 0.2552882, 0.2937849, 0.3688166, 0.4278134, 0.5507781, 0.6784607, 1.063093, 1.49003", \
                        "0.1340329, 0.1505385, 0.1653231, 0.1977093, 0.211742, 0.2246862, 0.2539996, 0.2792086, 0.3215312, 0.4035996, 0.4674176, 0.5976443, 0.7181354, 1.085667, 1.499745") ;
                }
                cell_fall ("wobbit_inv_1") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00089033, 0.00128066, 0.00228042, 0.0027803, 0.00328018, 0.00456053, 0.00584088, 0.00840158, 0.0149603, 0.0215191, 0.0383182, 0.0551173, 0.0981452, 0.141173") ;
                    values ("0.01026006, 0.01172817, 0.0131332, 0.01657699, 0.01825234, 0.01991068, 0.02411264, 0.02827895, 0.0365646, 0.05769153, 0.07877924, 0.1327501, 0.1867046, 0.3248826, 0.4630536", \
                        "0.01386281, 0.01589332, 0.01763623, 0.02128448, 0.02297568, 0.02465014, 0.02889207, 0.03308905, 0.04141544, 0.06259236, 0.08370232, 0.137697, 0.191661, 0.3298489, 0.4680239", \
                        "0.01633227, 0.01900276, 0.02130049, 0.02616533, 0.02823999, 0.03015174, 0.03450882, 0.03871115, 0.04705364, 0.0682612, 0.0893878, 0.1434018, 0.1973742, 0.3355709, 0.4737494", \
                        "0.01802652, 0.02122765, 0.02398422, 0.02982899, 0.03232292, 0.03461745, 0.03984303, 0.04440612, 0.05274032, 0.0739531, 0.09508692, 0.1491119, 0.2030898, 0.3412926, 0.4794737", \
                        "0.02037722, 0.02459605, 0.02823328, 0.03594087, 0.03923255, 0.0422611, 0.04914657, 0.05514439, 0.06544615, 0.0871631, 0.1082824, 0.1623032, 0.2162828, 0.3544895, 0.4926728", \
                        "0.02149131, 0.02657187, 0.03094434, 0.040215, 0.04416948, 0.04780905, 0.05608348, 0.06328495, 0.07562834, 0.100453, 0.1215592, 0.1755379, 0.2295049, 0.3677015, 0.5058817", \
                        "0.02160009, 0.02833464, 0.03412748, 0.04639585, 0.05162622, 0.05643734, 0.06736626, 0.07686899, 0.09313166, 0.1256733, 0.151407, 0.2062081, 0.2600948, 0.3982175, 0.536371", \
                        "0.01978159, 0.02789907, 0.03487949, 0.04966052, 0.05596081, 0.06175514, 0.07491159, 0.08634258, 0.1058905, 0.1449172, 0.1756746, 0.2370924, 0.2908371, 0.4288191, 0.5669195", \
                        "0.01630679, 0.02580519, 0.03397637, 0.05128451, 0.05866164, 0.06544856, 0.08085391, 0.09423525, 0.1171012, 0.1626858, 0.1985309, 0.2698657, 0.3264469, 0.4641922, 0.6021999", \
                        "0.01186467, 0.02258893, 0.03181722, 0.05137718, 0.05971725, 0.06739167, 0.08481193, 0.09994291, 0.1257898, 0.1772692, 0.2176905, 0.297948, 0.3611443, 0.4996738, 0.637557", \
                        "0.001118816, 0.01396659, 0.02503672, 0.04853231, 0.05856208, 0.06779429, 0.08876435, 0.1069847, 0.1381087, 0.2000394, 0.2485832, 0.3446895, 0.4200858, 0.570949, 0.7084959", \
                        "-0.01322884, 0.001693375, 0.01457518, 0.04196519, 0.05367395, 0.06445868, 0.08897302, 0.1102901, 0.1467214, 0.2192059, 0.2759658, 0.3881214, 0.4758762, 0.6501045, 0.7906151", \
                        "-0.02892186, -0.0121999, 0.002263702, 0.03307756, 0.04626804, 0.05842521, 0.08608183, 0.1101512, 0.151316, 0.2332563, 0.2973991, 0.423993, 0.5228724, 0.7187058, 0.8727471", \
                        "-0.04554498, -0.02722429, -0.01134686, 0.02254458, 0.0370721, 0.05046995, 0.08097363, 0.1075425, 0.1530167, 0.2436021, 0.3145173, 0.4543761, 0.5634832, 0.7791802, 0.9484842", \
                        "-0.06285764, -0.0430926, -0.02593108, 0.01076968, 0.02652264, 0.0410592, 0.07418097, 0.103053, 0.1525065, 0.251104, 0.3283151, 0.480531, 0.5991735, 0.8333936, 1.016925") ;
                }
                fall_transition ("wobbit_inv_1") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00089033, 0.00128066, 0.00228042, 0.0027803, 0.00328018, 0.00456053, 0.00584088, 0.00840158, 0.0149603, 0.0215191, 0.0383182, 0.0551173, 0.0981452, 0.141173") ;
                    values ("0.004536665, 0.006159323, 0.007801496, 0.01201044, 0.0141217, 0.01622523, 0.021635, 0.02703759, 0.03785313, 0.06555423, 0.0932579, 0.1642189, 0.2351796, 0.4169334, 0.5986876", \
                        "0.006931154, 0.008225296, 0.009385298, 0.0127758, 0.01463049, 0.01655672, 0.02167496, 0.0270413, 0.03785432, 0.0655554, 0.09325921, 0.1642192, 0.23518, 0.4169339, 0.5986879", \
                        "0.0093432, 0.01106708, 0.01255559, 0.01573021, 0.01721892, 0.01882266, 0.023236, 0.02797959, 0.03806152, 0.06555671, 0.09325973, 0.1642191, 0.2351795, 0.416934, 0.5986878", \
                        "0.01155909, 0.01355216, 0.01528224, 0.0190579, 0.02071228, 0.02223646, 0.02602491, 0.03024436, 0.03946692, 0.06559599, 0.09326054, 0.1642196, 0.2351799, 0.416934, 0.5986877", \
                        "0.01609209, 0.01866725, 0.02088939, 0.02563008, 0.02769095, 0.02960804, 0.03405322, 0.03802691, 0.04558114, 0.06844081, 0.09397306, 0.16422, 0.2351804, 0.4169338, 0.5986878", \
                        "0.02010776, 0.0232153, 0.02585317, 0.03145247, 0.03385776, 0.03609661, 0.04124347, 0.04582397, 0.05388564, 0.07402634, 0.09742464, 0.1643101, 0.2351801, 0.4169338, 0.5986879", \
                        "0.02828006, 0.03240017, 0.03588568, 0.04318685, 0.04629149, 0.04915675, 0.05570658, 0.06146998, 0.07151626, 0.09240823, 0.1116979, 0.1705401, 0.2364308, 0.4169336, 0.5986879", \
                        "0.03555187, 0.04052325, 0.04472172, 0.05348132, 0.05719094, 0.06060253, 0.06836465, 0.07515415, 0.08691544, 0.1111174, 0.1309459, 0.1830017, 0.2436767, 0.416941, 0.5986879", \
                        "0.04327647, 0.04909164, 0.05400705, 0.06424731, 0.06857457, 0.07254509, 0.08155585, 0.08940644, 0.1029361, 0.1305432, 0.1529676, 0.2020533, 0.2573538, 0.420398, 0.5986878", \
                        "0.0505283, 0.05708843, 0.06263798, 0.07420665, 0.0790914, 0.08356941, 0.0937121, 0.1025278, 0.1176701, 0.1483825, 0.1731717, 0.2244075, 0.2749361, 0.4286726, 0.6000657", \
                        "0.06407542, 0.07192692, 0.07858753, 0.09249715, 0.09836633, 0.1037464, 0.1159121, 0.1264573, 0.1444966, 0.1807996, 0.2098425, 0.2692367, 0.3178948, 0.4550138, 0.6137897", \
                        "0.07862859, 0.08774841, 0.09551197, 0.111762, 0.1186271, 0.1249172, 0.1391345, 0.151441, 0.1724423, 0.2144769, 0.2478857, 0.3156596, 0.3705462, 0.4963636, 0.642177", \
                        "0.09242626, 0.1026462, 0.1113811, 0.1297122, 0.1374659, 0.1445724, 0.1606326, 0.1745273, 0.1982083, 0.2454442, 0.2828189, 0.3582084, 0.4188762, 0.5456572, 0.6797763", \
                        "0.1056951, 0.1168835, 0.1264889, 0.1467085, 0.1552731, 0.1631259, 0.1808768, 0.1962308, 0.2223807, 0.2744245, 0.3154705, 0.3979107, 0.4639338, 0.599512, 0.7241238", \
                        "0.1185745, 0.1306256, 0.1410199, 0.1629725, 0.1722872, 0.1808315, 0.200153, 0.2168663, 0.2453205, 0.3018636, 0.346351, 0.4354018, 0.506447, 0.6516344, 0.773627") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_2") {
        area : 6.2560000000 ;
        cell_footprint : "sky130_fd_sc_hd__nand2" ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : "input" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            capacitance : 0.004112828 ;
            rise_capacitance : 0.00411305 ;
            fall_capacitance : 0.004112606 ;
        }
        pin ("B") {
            direction : "input" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            capacitance : 0.004018431 ;
            rise_capacitance : 0.004043917 ;
            fall_capacitance : 0.003992944 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A) | (!B)" ;
            power_down_function : "(!VPWR + VGND)" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            max_capacitance : 0.2805215 ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("wobbit_nand2_2") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00143588, 0.00210779, 0.00277971, 0.00412353, 0.0060531, 0.00798266, 0.0118418, 0.0173831, 0.0229244, 0.034007, 0.0658337, 0.0976603, 0.189059, 0.280458") ;
                    values ("0.01745883, 0.0216961, 0.02460466, 0.02743253, 0.03289982, 0.04048663, 0.04789906, 0.06247239, 0.08314328, 0.1036914, 0.1446437, 0.2619302, 0.3790948, 0.7154508, 1.051761", \
                        "0.02304065, 0.02697599, 0.02976386, 0.03252381, 0.03795544, 0.04559055, 0.05308963, 0.06782931, 0.08867629, 0.1093418, 0.1504321, 0.2678922, 0.3851275, 0.721553, 1.057886", \
                        "0.02961592, 0.03375377, 0.03642405, 0.03909363, 0.0444092, 0.05196945, 0.05944972, 0.07422293, 0.09515571, 0.1158995, 0.1571076, 0.2747221, 0.3920224, 0.7285269, 1.064891", \
                        "0.03491898, 0.04005436, 0.04322264, 0.04596599, 0.05117393, 0.05863796, 0.06606695, 0.08080663, 0.1017561, 0.1225368, 0.1638173, 0.2815526, 0.3989168, 0.7354851, 1.071877", \
                        "0.04521138, 0.05195381, 0.05608584, 0.0598161, 0.06643138, 0.07454536, 0.08184299, 0.09643582, 0.117313, 0.1380945, 0.1794342, 0.2973512, 0.4148191, 0.7515267, 1.087975", \
                        "0.05387998, 0.06202788, 0.06700656, 0.0714922, 0.07941685, 0.08916138, 0.09764988, 0.1124257, 0.1331872, 0.1539108, 0.1952284, 0.3132187, 0.4307578, 0.7675746, 1.104072", \
                        "0.0706019, 0.08145757, 0.08809468, 0.09407, 0.1045995, 0.1174815, 0.1286303, 0.1476681, 0.1703874, 0.1909498, 0.2320996, 0.3500337, 0.4676395, 0.8046189, 1.141205", \
                        "0.08485325, 0.09790089, 0.1059144, 0.1131368, 0.1258766, 0.1414537, 0.1549105, 0.1778008, 0.2049826, 0.2281363, 0.2693742, 0.3871023, 0.5046881, 0.841729, 1.178376", \
                        "0.09962264, 0.1147628, 0.1241113, 0.1325624, 0.1475059, 0.1658103, 0.1816235, 0.2084876, 0.2402694, 0.267214, 0.3126161, 0.4300597, 0.547553, 0.8845824, 1.221264", \
                        "0.1132979, 0.1302086, 0.1407005, 0.1502134, 0.1670844, 0.1878065, 0.2057334, 0.2361925, 0.2721755, 0.302605, 0.3536632, 0.4731955, 0.5905649, 0.9275091, 1.264197", \
                        "0.1386294, 0.1584651, 0.1708551, 0.1821434, 0.2022728, 0.227149, 0.2487594, 0.2855686, 0.3290669, 0.3657776, 0.427113, 0.5598315, 0.6769112, 1.013563, 1.350195", \
                        "0.1657546, 0.1883325, 0.2025018, 0.2154588, 0.2386695, 0.2675282, 0.2927253, 0.335826, 0.3869023, 0.4300224, 0.5019433, 0.6562647, 0.7768113, 1.113017, 1.449504", \
                        "0.1914836, 0.2163831, 0.23206, 0.2464277, 0.2722484, 0.3044978, 0.3327778, 0.3813599, 0.4391521, 0.4880232, 0.5695323, 0.7438245, 0.8766041, 1.212704, 1.548994", \
                        "0.2162521, 0.2431872, 0.2601851, 0.2757889, 0.3038946, 0.3391165, 0.3701098, 0.4235598, 0.4873938, 0.5414979, 0.6318186, 0.8246657, 0.9709341, 1.31257, 1.648608", \
                        "0.2403143, 0.2690723, 0.2872549, 0.3039671, 0.3341198, 0.3720043, 0.4054308, 0.4632695, 0.5326017, 0.5915173, 0.6900122, 0.900258, 1.059273, 1.41261, 1.748394") ;
                }
                rise_transition ("wobbit_nand2_2") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00143588, 0.00210779, 0.00277971, 0.00412353, 0.0060531, 0.00798266, 0.0118418, 0.0173831, 0.0229244, 0.034007, 0.0658337, 0.0976603, 0.189059, 0.280458") ;
                    values ("0.01135773, 0.0162574, 0.01978454, 0.02331374, 0.03036092, 0.0404831, 0.05060666, 0.07084595, 0.09990879, 0.1289691, 0.1870889, 0.3539935, 0.5208972, 1.000204, 1.479513", \
                        "0.01162316, 0.01626334, 0.01979362, 0.02331974, 0.03036545, 0.04048661, 0.05060902, 0.07084898, 0.09990941, 0.1289696, 0.1870895, 0.3539942, 0.5208972, 1.000204, 1.479513", \
                        "0.0143272, 0.01791864, 0.02082903, 0.02390644, 0.03041695, 0.04048387, 0.05060769, 0.07084887, 0.0999096, 0.1289694, 0.1870892, 0.3539941, 0.5208974, 1.000204, 1.479513", \
                        "0.01793275, 0.02082346, 0.02329482, 0.02599907, 0.03186143, 0.04098071, 0.05061734, 0.07084892, 0.09990941, 0.1289691, 0.187089, 0.3539937, 0.5208974, 1.000204, 1.479513", \
                        "0.02361938, 0.02804381, 0.03085546, 0.03315667, 0.03776139, 0.04538581, 0.05376637, 0.07191527, 0.09990978, 0.1289701, 0.1870895, 0.3539939, 0.5208974, 1.000204, 1.479513", \
                        "0.02885776, 0.0339882, 0.03718366, 0.04012714, 0.04549612, 0.05200306, 0.05931905, 0.07569039, 0.1016344, 0.1292691, 0.1870897, 0.3539939, 0.5208974, 1.000204, 1.479513", \
                        "0.03939384, 0.04611672, 0.05021969, 0.0539249, 0.06054564, 0.06885655, 0.07630074, 0.08972881, 0.1117172, 0.1360862, 0.1890092, 0.3539936, 0.5208972, 1.000204, 1.479513", \
                        "0.04835531, 0.05657667, 0.06155413, 0.06601513, 0.07388241, 0.08358769, 0.09212997, 0.1071808, 0.126584, 0.1481885, 0.1965477, 0.3540556, 0.5208973, 1.000204, 1.479513", \
                        "0.05743293, 0.06719434, 0.07311252, 0.078403, 0.08766422, 0.09895203, 0.1087631, 0.1257567, 0.1467245, 0.1659692, 0.2097253, 0.3576555, 0.5208973, 1.000204, 1.479513", \
                        "0.06563079, 0.07673901, 0.0835079, 0.08956491, 0.1001542, 0.1129832, 0.1240352, 0.1429591, 0.1659448, 0.1861975, 0.2261409, 0.3653244, 0.5223136, 1.000204, 1.479513", \
                        "0.08041306, 0.09372272, 0.1019467, 0.1093538, 0.1223461, 0.138066, 0.1515078, 0.1742085, 0.2011949, 0.2244727, 0.2649776, 0.3890128, 0.5345375, 1.000204, 1.479513", \
                        "0.09586211, 0.111147, 0.1207171, 0.1294072, 0.1447693, 0.1634647, 0.1794562, 0.2063068, 0.2377925, 0.2645227, 0.3102289, 0.4256095, 0.5593549, 1.002164, 1.479513", \
                        "0.110302, 0.1271704, 0.1378412, 0.1475925, 0.1649641, 0.1862743, 0.2045799, 0.2353164, 0.2711397, 0.3012514, 0.3520372, 0.4686311, 0.5920564, 1.012906, 1.479513", \
                        "0.1240871, 0.1422773, 0.1538726, 0.1645258, 0.1836256, 0.207237, 0.2276337, 0.2619806, 0.3019499, 0.3353536, 0.3911456, 0.5154028, 0.6304432, 1.030925, 1.482905", \
                        "0.1374156, 0.1567349, 0.1691293, 0.1805644, 0.2011736, 0.2268281, 0.2491148, 0.2868059, 0.3307176, 0.3673116, 0.4280191, 0.561094, 0.673018, 1.054649, 1.492756") ;
                }
                cell_fall ("wobbit_nand2_2") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00143588, 0.00210779, 0.00277971, 0.00412353, 0.0060531, 0.00798266, 0.0118418, 0.0173831, 0.0229244, 0.034007, 0.0658337, 0.0976603, 0.189059, 0.280458") ;
                    values ("0.01435802, 0.01730962, 0.01933003, 0.02129577, 0.02512555, 0.03048883, 0.03577362, 0.04623634, 0.06115957, 0.07603648, 0.1057381, 0.1909267, 0.2760763, 0.5205664, 0.7650433", \
                        "0.01825006, 0.02126127, 0.02328491, 0.02527271, 0.02916175, 0.03460966, 0.03996363, 0.05052283, 0.06552724, 0.08045245, 0.1102084, 0.1954563, 0.2806278, 0.5251405, 0.7696253", \
                        "0.02138061, 0.02537213, 0.02786569, 0.03013792, 0.03413888, 0.0395942, 0.04497057, 0.05558059, 0.07064109, 0.08560471, 0.1154078, 0.2007124, 0.2859058, 0.5304417, 0.7749349", \
                        "0.02362235, 0.02833607, 0.03128004, 0.03396399, 0.03876612, 0.04474193, 0.05010649, 0.06072315, 0.0758089, 0.09079551, 0.1206315, 0.2059803, 0.2911923, 0.5357483, 0.780249", \
                        "0.02698071, 0.03307656, 0.03687894, 0.04034736, 0.04654769, 0.05426969, 0.06105152, 0.07281669, 0.08789267, 0.1028861, 0.1327505, 0.2181588, 0.3034006, 0.5479923, 0.7925067", \
                        "0.02887885, 0.03614023, 0.04066444, 0.04478678, 0.05215508, 0.06132057, 0.06936136, 0.08327095, 0.1001126, 0.1151265, 0.1449678, 0.2303831, 0.3156384, 0.5602506, 0.8047741", \
                        "0.0303655, 0.0398453, 0.04575073, 0.05112609, 0.06072479, 0.07264655, 0.08308844, 0.101109, 0.1228211, 0.1415044, 0.1734479, 0.2587235, 0.3439524, 0.5885582, 0.8330853", \
                        "0.0296322, 0.04093467, 0.04797847, 0.05439191, 0.06584488, 0.08006386, 0.09250928, 0.1139611, 0.139755, 0.1618924, 0.1995696, 0.2872718, 0.3724058, 0.6169353, 0.8614423", \
                        "0.02723691, 0.0403327, 0.04850104, 0.05594456, 0.069241, 0.0857562, 0.1002114, 0.125111, 0.1550142, 0.1806369, 0.2241362, 0.3204008, 0.4053609, 0.6497239, 0.89418", \
                        "0.02377387, 0.03844269, 0.04759768, 0.0559445, 0.07086567, 0.08941392, 0.1056542, 0.1336295, 0.1672077, 0.1959529, 0.2446797, 0.352011, 0.4384764, 0.6825991, 0.9269759", \
                        "0.01482615, 0.03219003, 0.04304046, 0.05294198, 0.07066499, 0.09273155, 0.1120783, 0.1454344, 0.1854743, 0.2197256, 0.2776929, 0.4047868, 0.5037732, 0.7486, 0.9927385", \
                        "0.002402405, 0.02238058, 0.03487899, 0.04629435, 0.0667497, 0.09226017, 0.1146604, 0.153337, 0.199814, 0.2395794, 0.3068335, 0.4538929, 0.5678977, 0.8250587, 1.068807", \
                        "-0.01145921, 0.01078027, 0.02470982, 0.03744149, 0.06027574, 0.08878916, 0.1138583, 0.1572044, 0.2093661, 0.2540266, 0.329563, 0.4945118, 0.6220386, 0.9018843, 1.145155", \
                        "-0.02631596, -0.002066593, 0.01313882, 0.02704528, 0.05200699, 0.0832095, 0.1106706, 0.1582114, 0.2155007, 0.2645971, 0.3476722, 0.5289839, 0.668921, 0.9749028, 1.221768", \
                        "-0.04190949, -0.01584271, 0.0005202356, 0.01549518, 0.04239354, 0.07604639, 0.1056897, 0.1570614, 0.2190469, 0.2722192, 0.3622495, 0.5587338, 0.7102146, 1.040606, 1.298627") ;
                }
                fall_transition ("wobbit_nand2_2") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00143588, 0.00210779, 0.00277971, 0.00412353, 0.0060531, 0.00798266, 0.0118418, 0.0173831, 0.0229244, 0.034007, 0.0658337, 0.0976603, 0.189059, 0.280458") ;
                    values ("0.008587635, 0.01195261, 0.01436178, 0.01677026, 0.02158285, 0.02849059, 0.03539445, 0.04920347, 0.06902559, 0.08884536, 0.1284828, 0.2423091, 0.3561326, 0.6830064, 1.009881", \
                        "0.009813661, 0.01257599, 0.0147034, 0.01692307, 0.02158151, 0.02849143, 0.03539571, 0.04920386, 0.06902647, 0.08884723, 0.1284836, 0.2423091, 0.356133, 0.6830067, 1.009881", \
                        "0.01257998, 0.01554819, 0.01725899, 0.01909761, 0.02306342, 0.02919828, 0.0356533, 0.04920494, 0.06902774, 0.0888464, 0.1284845, 0.2423095, 0.3561329, 0.6830066, 1.009881", \
                        "0.01462767, 0.01812626, 0.02041458, 0.02245354, 0.02588469, 0.03134109, 0.03723662, 0.04982686, 0.06902242, 0.08884646, 0.128484, 0.2423098, 0.3561332, 0.6830064, 1.009881", \
                        "0.01931095, 0.02346278, 0.02609982, 0.02854176, 0.03303089, 0.03887478, 0.04380511, 0.05456543, 0.07164911, 0.08990428, 0.1284834, 0.2423095, 0.3561328, 0.6830067, 1.009881", \
                        "0.02362534, 0.02843786, 0.03143887, 0.034195, 0.03921072, 0.04563651, 0.05149231, 0.06181215, 0.07711133, 0.09385877, 0.1299815, 0.2423092, 0.3561331, 0.6830067, 1.009881", \
                        "0.03240013, 0.03861526, 0.0424256, 0.04588051, 0.05205176, 0.05982185, 0.06675883, 0.07912804, 0.09484653, 0.1091344, 0.1404492, 0.243735, 0.3561328, 0.6830067, 1.009881", \
                        "0.04008908, 0.04752605, 0.05206521, 0.05615698, 0.06341905, 0.07243878, 0.08040518, 0.09442142, 0.1119252, 0.127646, 0.1565182, 0.2512363, 0.3576351, 0.6830065, 1.009881", \
                        "0.04814816, 0.05679639, 0.06207577, 0.06682832, 0.07523508, 0.08560221, 0.09468574, 0.1104985, 0.1299844, 0.1472624, 0.1781022, 0.2651566, 0.3650698, 0.6830065, 1.009881", \
                        "0.05564048, 0.0653477, 0.07127985, 0.07662434, 0.08606753, 0.09768318, 0.1078109, 0.125326, 0.1467017, 0.1654829, 0.1986418, 0.2829129, 0.3769305, 0.6834623, 1.009881", \
                        "0.06952435, 0.08103114, 0.08808771, 0.09445632, 0.1057192, 0.1195632, 0.1315977, 0.152261, 0.1771799, 0.1987992, 0.2363999, 0.3250337, 0.4096377, 0.6943102, 1.01001", \
                        "0.08433558, 0.09757697, 0.105725, 0.1130938, 0.1261506, 0.1422228, 0.1561918, 0.1801194, 0.2087868, 0.2334453, 0.2758528, 0.3737428, 0.4566696, 0.719609, 1.018924", \
                        "0.09831538, 0.1130478, 0.1221426, 0.1303806, 0.1450044, 0.1630391, 0.1787297, 0.2056004, 0.2377091, 0.2651986, 0.3121259, 0.4187965, 0.5070969, 0.7542904, 1.03867", \
                        "0.1117149, 0.1277618, 0.137699, 0.1467126, 0.1627386, 0.182538, 0.1997856, 0.2293409, 0.2646314, 0.2947703, 0.3459736, 0.4610488, 0.5550369, 0.7957795, 1.066374", \
                        "0.1246913, 0.1419123, 0.1526085, 0.1623258, 0.1796298, 0.2010405, 0.2197149, 0.2517465, 0.289998, 0.3226262, 0.377889, 0.501036, 0.6005471, 0.8422095, 1.100261") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("wobbit_nand2_2") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00143588, 0.00210779, 0.00277971, 0.00412353, 0.0060531, 0.00798266, 0.0118418, 0.0173831, 0.0229244, 0.034007, 0.0658337, 0.0976603, 0.189059, 0.280458") ;
                    values ("0.02623601, 0.03006493, 0.03274397, 0.03538307, 0.04057704, 0.04792325, 0.05519308, 0.06961404, 0.09018886, 0.1106918, 0.1516049, 0.2688702, 0.3860358, 0.7224007, 1.058717", \
                        "0.03158615, 0.03543584, 0.03813525, 0.04079984, 0.04604392, 0.05345689, 0.06078357, 0.07528994, 0.09594548, 0.1165008, 0.1574744, 0.2748183, 0.3920164, 0.7284104, 1.064736", \
                        "0.03830029, 0.04210847, 0.04478809, 0.04744113, 0.05267969, 0.06010061, 0.0674433, 0.08198916, 0.1026953, 0.1232896, 0.1643204, 0.2817342, 0.3989606, 0.7353919, 1.071733", \
                        "0.04527592, 0.04899888, 0.0516553, 0.05428552, 0.05949859, 0.06689991, 0.07423548, 0.08878602, 0.1095121, 0.1301286, 0.1711956, 0.2886637, 0.4059226, 0.7423799, 1.078733", \
                        "0.05929224, 0.06410007, 0.06724725, 0.07019833, 0.07556897, 0.08289664, 0.09018757, 0.1046928, 0.1254031, 0.1460298, 0.18713, 0.3046842, 0.4219878, 0.7585091, 1.094887", \
                        "0.07115687, 0.07689375, 0.08064596, 0.08416193, 0.09062206, 0.0989289, 0.1063685, 0.1208072, 0.1414684, 0.1620685, 0.2031604, 0.3207466, 0.4380804, 0.7746482, 1.111048", \
                        "0.09410355, 0.1016907, 0.106645, 0.1112774, 0.1197838, 0.13067, 0.1404217, 0.1575977, 0.1788612, 0.1993744, 0.2403724, 0.3579111, 0.4752644, 0.8118918, 1.148326", \
                        "0.1134981, 0.1226375, 0.1286162, 0.1342074, 0.1444705, 0.1575897, 0.169319, 0.1899009, 0.2150768, 0.2369387, 0.2778267, 0.3952234, 0.5125493, 0.8491795, 1.185633", \
                        "0.1332673, 0.1439564, 0.150959, 0.1575138, 0.1695579, 0.1849587, 0.1987185, 0.2228259, 0.2522031, 0.2776136, 0.3211794, 0.4383747, 0.5556237, 0.8922111, 1.228665", \
                        "0.1512344, 0.1632725, 0.1711798, 0.1785874, 0.1922182, 0.2096635, 0.2252565, 0.2525641, 0.2857875, 0.314452, 0.3633322, 0.4816436, 0.5987949, 0.9352913, 1.271728", \
                        "0.1837305, 0.1980547, 0.2074995, 0.2163741, 0.2327419, 0.2537575, 0.2725789, 0.3055753, 0.345696, 0.3802334, 0.4388763, 0.5684427, 0.6853599, 1.021593, 1.357949", \
                        "0.2176362, 0.2341233, 0.2450281, 0.2553064, 0.2743185, 0.2988154, 0.3208244, 0.3595068, 0.4066131, 0.4471553, 0.5158647, 0.6660011, 0.7854124, 1.121256, 1.457466", \
                        "0.2491617, 0.2674752, 0.2796221, 0.2910912, 0.312357, 0.3398576, 0.3646362, 0.4083139, 0.4616413, 0.5075841, 0.5854214, 0.7549015, 0.8855219, 1.221098, 1.557122", \
                        "0.279062, 0.2989762, 0.3122082, 0.3247181, 0.347963, 0.3781045, 0.4053379, 0.4534804, 0.5124286, 0.5632987, 0.649534, 0.8369916, 0.9808343, 1.321078, 1.65687", \
                        "0.3077736, 0.3291207, 0.3433234, 0.3567655, 0.3817794, 0.4142876, 0.44373, 0.4959143, 0.5599963, 0.6154075, 0.7094422, 0.9137617, 1.070101, 1.421206, 1.756765") ;
                }
                rise_transition ("wobbit_nand2_2") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00143588, 0.00210779, 0.00277971, 0.00412353, 0.0060531, 0.00798266, 0.0118418, 0.0173831, 0.0229244, 0.034007, 0.0658337, 0.0976603, 0.189059, 0.280458") ;
                    values ("0.01794748, 0.0229051, 0.02645485, 0.03000316, 0.03708741, 0.04724687, 0.05740402, 0.07770018, 0.1068236, 0.1359346, 0.1941314, 0.3611729, 0.5281596, 1.007605, 1.486995", \
                        "0.01796058, 0.02290982, 0.02646139, 0.03000914, 0.03709181, 0.04725188, 0.05740577, 0.07770176, 0.1068253, 0.1359357, 0.1941321, 0.3611729, 0.5281599, 1.007605, 1.486995", \
                        "0.01848453, 0.02308783, 0.0264636, 0.03000072, 0.03709052, 0.04725073, 0.05740468, 0.07770099, 0.1068245, 0.1359348, 0.1941318, 0.3611733, 0.5281597, 1.007605, 1.486995", \
                        "0.02041179, 0.02460861, 0.02772083, 0.03091514, 0.03747979, 0.04725528, 0.05740423, 0.07769991, 0.1068249, 0.1359355, 0.1941315, 0.3611731, 0.5281599, 1.007605, 1.486995", \
                        "0.02672891, 0.03054733, 0.03313286, 0.03582068, 0.04148496, 0.05011175, 0.05916336, 0.07815085, 0.1068251, 0.1359355, 0.1941316, 0.3611729, 0.5281599, 1.007605, 1.486995", \
                        "0.03213257, 0.03684969, 0.03989616, 0.0427343, 0.04768434, 0.05533111, 0.06350869, 0.08099933, 0.1078528, 0.1360141, 0.194132, 0.3611729, 0.5281599, 1.007605, 1.486995", \
                        "0.043401, 0.04938959, 0.05319334, 0.05670395, 0.06308703, 0.07125304, 0.07846854, 0.09309384, 0.116421, 0.1416219, 0.1955076, 0.3611733, 0.5281598, 1.007605, 1.486995", \
                        "0.05328825, 0.06047718, 0.06501264, 0.06916274, 0.07664866, 0.0860826, 0.09450256, 0.109407, 0.1299312, 0.1525771, 0.2022046, 0.3611789, 0.5281597, 1.007605, 1.486995", \
                        "0.06341308, 0.07191075, 0.0772386, 0.08210208, 0.09081288, 0.1016776, 0.1112676, 0.1280808, 0.148909, 0.1691754, 0.2144516, 0.3642672, 0.5281598, 1.007605, 1.486995", \
                        "0.07252171, 0.08223676, 0.08832183, 0.09386616, 0.1037499, 0.11601, 0.1267459, 0.145378, 0.1682397, 0.188397, 0.2300027, 0.3714173, 0.5293038, 1.007605, 1.486995", \
                        "0.08859892, 0.1005103, 0.1079788, 0.1147792, 0.1268758, 0.1417892, 0.1547386, 0.1769217, 0.2036165, 0.226797, 0.2673489, 0.3940951, 0.5408231, 1.007605, 1.486995", \
                        "0.1047721, 0.1188765, 0.1277456, 0.1358358, 0.1502451, 0.1679855, 0.183342, 0.209452, 0.240456, 0.2669812, 0.3125659, 0.4296178, 0.5648361, 1.009331, 1.486995", \
                        "0.1193194, 0.1353292, 0.1454309, 0.1546642, 0.1711457, 0.1914804, 0.2090791, 0.238919, 0.2740935, 0.3038963, 0.3544473, 0.4716897, 0.5967703, 1.019651, 1.486995", \
                        "0.132754, 0.1504548, 0.1616536, 0.1719096, 0.1902633, 0.2129694, 0.2326522, 0.2660178, 0.3052102, 0.3382106, 0.3936577, 0.5177895, 0.6344417, 1.037244, 1.490129", \
                        "0.1453872, 0.1646102, 0.1767972, 0.1879792, 0.2080345, 0.2329177, 0.2545377, 0.2912299, 0.3342771, 0.3703897, 0.4306497, 0.5634909, 0.6763608, 1.060544, 1.499695") ;
                }
                cell_fall ("wobbit_nand2_2") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00143588, 0.00210779, 0.00277971, 0.00412353, 0.0060531, 0.00798266, 0.0118418, 0.0173831, 0.0229244, 0.034007, 0.0658337, 0.0976603, 0.189059, 0.280458") ;
                    values ("0.01793761, 0.02080547, 0.02277204, 0.02469518, 0.02846093, 0.03376726, 0.03901734, 0.04944071, 0.06433588, 0.07919765, 0.1088834, 0.1940562, 0.2792001, 0.5236845, 0.7681594", \
                        "0.0217461, 0.02465529, 0.02665516, 0.02861343, 0.03244682, 0.03783164, 0.04313956, 0.05363921, 0.06859701, 0.08349561, 0.1132225, 0.1984398, 0.2836002, 0.5281016, 0.7725825", \
                        "0.0251742, 0.02853689, 0.0307651, 0.03286843, 0.03677674, 0.04220231, 0.0475484, 0.05810761, 0.07312087, 0.08805486, 0.1178236, 0.2030891, 0.2882679, 0.5327886, 0.7772764", \
                        "0.02790972, 0.03166448, 0.03411361, 0.03642484, 0.04076114, 0.04651806, 0.05190701, 0.06251348, 0.07757497, 0.09254163, 0.1223507, 0.2076651, 0.2928632, 0.5374044, 0.7818996", \
                        "0.03251001, 0.03725271, 0.04028099, 0.04308878, 0.04823806, 0.05492083, 0.06108825, 0.07252399, 0.08776112, 0.102802, 0.1327058, 0.21814, 0.3033868, 0.5479811, 0.7924959", \
                        "0.03552968, 0.04121298, 0.0448176, 0.04813936, 0.05416231, 0.06182905, 0.06875629, 0.08131848, 0.09770844, 0.112992, 0.1429994, 0.2285666, 0.3138691, 0.5585248, 0.8030625", \
                        "0.03914682, 0.04674624, 0.05153922, 0.05593344, 0.06383974, 0.07375827, 0.08253778, 0.09794304, 0.1171658, 0.1345491, 0.166478, 0.2524754, 0.3379341, 0.5827639, 0.8273671", \
                        "0.04004991, 0.04932758, 0.05516097, 0.06049767, 0.07007045, 0.08201989, 0.09253139, 0.1107805, 0.1330495, 0.1526471, 0.1876762, 0.2762233, 0.3618822, 0.6069332, 0.8516198", \
                        "0.03909503, 0.05010845, 0.05701956, 0.06333224, 0.07463154, 0.08869356, 0.1010217, 0.1223093, 0.1480215, 0.170291, 0.209111, 0.303281, 0.3893421, 0.6347103, 0.8795154", \
                        "0.03673176, 0.04932513, 0.05721694, 0.06441826, 0.07729168, 0.09328284, 0.1072731, 0.131362, 0.1603105, 0.1852005, 0.2279599, 0.3284721, 0.4166495, 0.6624051, 0.9073535", \
                        "0.02929938, 0.04471836, 0.05435992, 0.06314658, 0.07883136, 0.09827594, 0.1152516, 0.1443933, 0.1792382, 0.2090006, 0.2594882, 0.3733001, 0.4689206, 0.7175493, 0.9628608", \
                        "0.01800689, 0.03624831, 0.04764156, 0.05801997, 0.07653434, 0.09946886, 0.1194734, 0.1537667, 0.1946699, 0.2294923, 0.2882265, 0.4177001, 0.52239, 0.7806954, 1.026558", \
                        "0.00500993, 0.02570633, 0.03863477, 0.0504119, 0.07142657, 0.0974605, 0.1201679, 0.159083, 0.2054555, 0.2448742, 0.3111784, 0.4558467, 0.5700475, 0.8427823, 1.089954", \
                        "-0.009032203, 0.01382136, 0.02811031, 0.04113495, 0.06438909, 0.09321745, 0.1183743, 0.1614995, 0.2128836, 0.2565357, 0.3298542, 0.4889559, 0.612835, 0.9008742, 1.153046", \
                        "-0.02376882, 0.00100299, 0.01651233, 0.0306608, 0.05594398, 0.08731988, 0.1147211, 0.1617235, 0.2177487, 0.2653389, 0.3452145, 0.5179886, 0.6514308, 0.955193, 1.215632") ;
                }
                fall_transition ("wobbit_nand2_2") {
                    index_1 ("0.01, 0.0230506, 0.0380918, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.5") ;
                    index_2 ("0.0005, 0.00143588, 0.00210779, 0.00277971, 0.00412353, 0.0060531, 0.00798266, 0.0118418, 0.0173831, 0.0229244, 0.034007, 0.0658337, 0.0976603, 0.189059, 0.280458") ;
                    values ("0.008603997, 0.01195287, 0.01436159, 0.01677043, 0.02158301, 0.02848996, 0.03539304, 0.04920381, 0.06902541, 0.08884468, 0.1284832, 0.2423089, 0.3561328, 0.6830065, 1.00988", \
                        "0.009031618, 0.0121304, 0.01445986, 0.01682655, 0.02159463, 0.02849295, 0.03539829, 0.04920536, 0.06902588, 0.08884717, 0.1284836, 0.2423091, 0.3561329, 0.6830067, 1.009881", \
                        "0.01085849, 0.0136115, 0.01568032, 0.01784658, 0.02228666, 0.02883823, 0.03551557, 0.04920839, 0.06902587, 0.08884711, 0.1284832, 0.2423094, 0.3561331, 0.6830067, 1.009881", \
                        "0.01255962, 0.01553843, 0.01766042, 0.01965298, 0.02374077, 0.02995692, 0.03638021, 0.04958591, 0.06904483, 0.08884715, 0.1284833, 0.2423094, 0.3561332, 0.6830067, 1.00988", \
                        "0.01665688, 0.0198495, 0.02204515, 0.02418602, 0.02838545, 0.03429871, 0.04001291, 0.05217636, 0.07058468, 0.08958195, 0.1285059, 0.2423096, 0.3561329, 0.6830067, 1.009881", \
                        "0.02059247, 0.02409684, 0.02645127, 0.02872733, 0.03308537, 0.03909633, 0.04496974, 0.05644323, 0.07365892, 0.09181546, 0.1295616, 0.2423096, 0.3561333, 0.6830064, 1.009881", \
                        "0.02895991, 0.03317977, 0.03596694, 0.0386133, 0.04356017, 0.05014112, 0.05635609, 0.06821001, 0.08469529, 0.1009507, 0.1356281, 0.2435247, 0.3561329, 0.6830067, 1.00988", \
                        "0.03663008, 0.0414921, 0.0446834, 0.04768241, 0.05325115, 0.06053495, 0.06727406, 0.07980577, 0.09670625, 0.1130927, 0.1455039, 0.2479835, 0.3575413, 0.6830065, 1.009881", \
                        "0.04492814, 0.05042374, 0.05402344, 0.05740221, 0.06363477, 0.07171367, 0.07910209, 0.09259304, 0.110315, 0.1270999, 0.1596278, 0.256283, 0.3620671, 0.6830065, 1.009881", \
                        "0.05283911, 0.05886963, 0.06283062, 0.06654315, 0.07338667, 0.08221621, 0.09023428, 0.1047234, 0.1234287, 0.1408237, 0.1738887, 0.2672779, 0.3691112, 0.683894, 1.009881", \
                        "0.06787786, 0.07475567, 0.07931353, 0.08360164, 0.09151392, 0.1017052, 0.110902, 0.1273322, 0.1481206, 0.167004, 0.2018346, 0.2949326, 0.3892513, 0.6909758, 1.010571", \
                        "0.08427939, 0.09189194, 0.09700026, 0.1018322, 0.1107896, 0.1223522, 0.1327779, 0.1512962, 0.1744435, 0.1951533, 0.2325356, 0.3283583, 0.4199851, 0.7061416, 1.016983", \
                        "0.0998545, 0.1080648, 0.113637, 0.1189364, 0.1288064, 0.1415931, 0.1531316, 0.1735864, 0.1989883, 0.2215041, 0.2615841, 0.3611962, 0.4537488, 0.727416, 1.02895", \
                        "0.1146683, 0.1234174, 0.1294119, 0.1351388, 0.1458412, 0.159749, 0.1723153, 0.1945793, 0.2221284, 0.2463977, 0.2891837, 0.393142, 0.4872655, 0.7536011, 1.04564", \
                        "0.1287651, 0.1380396, 0.144438, 0.1505685, 0.1620586, 0.1770204, 0.1905532, 0.2145248, 0.2441225, 0.2700886, 0.3155437, 0.4241104, 0.520304, 0.7838135, 1.066429") ;
                }
            }
        }
    }
}
