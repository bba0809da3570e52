/* =============================================================================
 * dsm_tt_025C_0v50.lib  dsm Liberty, written by char/characterise.tcl
 * =============================================================================
 *
 * Written by make lib (tclsh char/characterise.tcl) with ngspice-45. Do not
 * edit: a change comes from the characteriser or the cells.
 *
 * Decks
 *   netlists      build/extracted/CELL.spice, written by signoff extract
 *   models        $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
 *   conditions    VDD 0.5 V on VPWR and VPB, VGND and VNB at 0 V, 25 C
 *   options       gmin 1e-15, one thread, transient step of 1/400 of the window
 *   input         straight ramp from rail to rail, full swing in slew / 0.6
 *   thresholds    delay at 50 %, slew from 20 % to 80 % of VDD
 *   load          a capacitor to ground on the output, other outputs at the middle load
 *   side states   every state of the other inputs; each entry is the slowest
 *   window        ramp + 4 x (1 + load / middle load) x the reference delay;
 *                 an output that has not settled within 1 % of VDD of its final
 *                 level is run again with a window 2 times longer, at most 3 times
 *   energy        supply energy of one output edge, less leakage and the CV2 of
 *                 every load that the supply charges
 *   leakage       operating point of every input state, at gmin 1e-15
 *   capacitance   input charge over VDD for a ramp at the reference slew, with
 *                 every output loaded by 4 dsm_inv_2 inputs; the greatest over side states
 *
 * Index
 *   reference     a chain of dsm_inv_2 with a fan-out of 4 gives a slew of
 *                 132.53 ns and a delay of 171.91 ns at tt_025C_0v50
 *   loads         geometric, 17.795 fF in the middle (4 dsm_inv_2 inputs of
 *                 4.4486 fF at the typical corner), ratio at least 2 and the top
 *                 at least the heaviest net, 119.83 fF
 *   heaviest net  7 x dsm_xnor2_2 B, 2 x dsm_xor2_2 B, 1 x the largest dsm_fa_2 input,
 *                 and 1.5 x 29.983 fF of wire
 *   slews         geometric, the reference slew in the middle and the top at first
 *                 1.2500 x 1.2 x 1173.2 ns = 1759.8 ns, the drive limit of the
 *                 weakest drive, a margin for the input slew and the slower dsm_inv_2
 *                 edge at the reference slew and the top load. The top is raised
 *                 while the slowest output slew at the largest load is above it
 *   limits        max_capacitance and max_transition are the table edges
 *
 * Units: ns, fF, fJ for energy per transition, pW.
 */

library (dsm_tt_025C_0v50) {
  delay_model                   : table_lookup;
  time_unit                     : "1ns";
  voltage_unit                  : "1V";
  current_unit                  : "1uA";
  pulling_resistance_unit       : "1kohm";
  leakage_power_unit            : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise      : 50;
  input_threshold_pct_fall      : 50;
  output_threshold_pct_rise     : 50;
  output_threshold_pct_fall     : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library      : 1.0;
  nom_process                   : 1.0;
  nom_temperature               : 25;
  nom_voltage                   : 0.5;
  default_max_transition        : 1759.8;
  default_operating_conditions  : tt_025C_0v50;

  operating_conditions (tt_025C_0v50) {
    process     : 1.0;
    temperature : 25;
    voltage     : 0.5;
  }

  voltage_map (VPWR, 0.5);
  voltage_map (VGND, 0.0);
  voltage_map (VPB, 0.5);
  voltage_map (VNB, 0.0);

  lu_table_template (dsm_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("9.9815, 36.372, 132.53, 482.94, 1759.8");
    index_2 ("2.6424, 6.8571, 17.795, 46.178, 119.83");
  }

  power_lut_template (dsm_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("9.9815, 36.372, 132.53, 482.94, 1759.8");
    index_2 ("2.6424, 6.8571, 17.795, 46.178, 119.83");
  }

  cell (dsm_inv_2) {
    area : 7.5072;
    cell_leakage_power : 1.8117;
    pg_pin (VPWR) {
      pg_type      : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type      : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type      : pwell;
      voltage_name : VNB;
    }
    leakage_power () {
      when  : "!A";
      value : 0.74976;
    }
    leakage_power () {
      when  : "A";
      value : 2.8737;
    }
    pin (A) {
      direction          : input;
      capacitance        : 4.4486;
      rise_capacitance   : 4.4488;
      fall_capacitance   : 4.4484;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "!A";
      max_capacitance    : 119.83;
      max_transition     : 1759.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "52.729, 83.352, 161.24, 361.88, 882.28", \
          "67.152, 97.898, 176.26, 377.55, 897.72", \
          "123.39, 153.86, 232.14, 433.93, 955.53", \
          "290.57, 351.83, 439.93, 641.18, 1163.0", \
          "575.12, 767.30, 1049.1, 1396.2, 1922.8" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "47.758, 88.217, 193.25, 465.83, 1173.2", \
          "47.762, 88.221, 193.25, 465.83, 1173.2", \
          "50.403, 88.228, 193.25, 465.83, 1173.2", \
          "141.82, 153.74, 212.12, 465.83, 1173.2", \
          "448.14, 512.22, 574.65, 647.72, 1183.8" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "11.963, 15.360, 24.009, 46.400, 104.27", \
          "30.243, 33.697, 42.474, 64.955, 122.34", \
          "85.466, 95.544, 109.02, 131.94, 190.82", \
          "224.79, 261.34, 310.11, 366.81, 433.92", \
          "534.22, 655.07, 823.83, 1024.9, 1243.7" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "5.9575, 10.977, 24.059, 57.905, 145.85", \
          "7.3337, 11.433, 24.084, 57.961, 145.81", \
          "25.123, 26.683, 31.209, 58.671, 145.88", \
          "94.474, 98.801, 103.19, 107.36, 157.26", \
          "321.31, 347.10, 369.43, 384.11, 394.04" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.90530, 0.91758, 0.92584, 0.93496, 0.93438", \
          "0.87572, 0.89299, 0.91062, 0.91940, 0.90547", \
          "0.85018, 0.86429, 0.88271, 0.90243, 0.91215", \
          "0.84678, 0.85154, 0.86150, 0.87567, 0.89194", \
          "0.93866, 0.92000, 0.89950, 0.88472, 0.88093" );
        }
        fall_power (dsm_energy) {
          values ( \
          "-0.097615, -0.091305, -0.086626, -0.083966, -0.081555", \
          "-0.12060, -0.10569, -0.094119, -0.088029, -0.083514", \
          "-0.15084, -0.13414, -0.11382, -0.097898, -0.089363", \
          "-0.15389, -0.14884, -0.13675, -0.11827, -0.10114", \
          "-0.041528, -0.062447, -0.086163, -0.10230, -0.10394" );
        }
      }
    }
  }

  cell (dsm_tap_1) {
    area : 5.0048;
    pg_pin (VPWR) {
      pg_type      : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type      : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type      : pwell;
      voltage_name : VNB;
    }
  }

  cell (dsm_tie_1) {
    area : 10.0096;
    cell_leakage_power : -0.00000086736;
    pg_pin (VPWR) {
      pg_type      : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type      : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type      : pwell;
      voltage_name : VNB;
    }
    pin (HI) {
      direction          : output;
      function           : "1";
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (LO) {
      direction          : output;
      function           : "0";
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
  }

  cell (dsm_xnor2_2) {
    area : 47.5456;
    cell_leakage_power : 16.933;
    pg_pin (VPWR) {
      pg_type      : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type      : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type      : pwell;
      voltage_name : VNB;
    }
    leakage_power () {
      when  : "!A&!B";
      value : 15.941;
    }
    leakage_power () {
      when  : "!A&B";
      value : 15.940;
    }
    leakage_power () {
      when  : "A&!B";
      value : 17.926;
    }
    leakage_power () {
      when  : "A&B";
      value : 17.924;
    }
    pin (A) {
      direction          : input;
      capacitance        : 13.579;
      rise_capacitance   : 13.581;
      fall_capacitance   : 13.576;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 9.4387;
      rise_capacitance   : 9.4410;
      fall_capacitance   : 9.4363;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "!(A^B)";
      max_capacitance    : 119.83;
      max_transition     : 1759.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "92.920, 113.53, 169.20, 343.18, 742.34", \
          "111.89, 132.74, 186.96, 355.78, 755.60", \
          "162.99, 183.61, 238.32, 404.24, 807.53", \
          "355.94, 374.30, 424.58, 586.76, 996.53", \
          "856.26, 878.45, 932.97, 1208.8, 1608.5" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "116.08, 152.27, 208.98, 451.79, 1074.1", \
          "116.57, 152.89, 245.54, 451.68, 1073.8", \
          "104.83, 141.14, 235.73, 451.29, 1072.5", \
          "106.57, 137.74, 224.68, 450.32, 1068.2", \
          "171.24, 190.45, 256.17, 698.02, 1109.0" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "159.90, 165.68, 176.91, 198.78, 255.32", \
          "174.17, 180.00, 191.40, 213.66, 269.82", \
          "230.32, 236.09, 247.49, 270.02, 327.39", \
          "438.97, 444.88, 456.35, 479.01, 536.89", \
          "1002.4, 1018.0, 1045.7, 1087.0, 1152.7" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "82.754, 79.470, 76.170, 89.815, 165.17", \
          "81.982, 78.549, 75.395, 89.481, 164.93", \
          "81.355, 77.583, 74.347, 88.816, 165.08", \
          "81.603, 77.076, 73.377, 88.149, 164.76", \
          "183.87, 177.62, 166.37, 158.57, 198.12" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.4031, 2.3572, 3.7758, 3.7978, 3.8111", \
          "2.5728, 2.5381, 2.4671, 3.7284, 3.7336", \
          "2.7850, 2.7535, 2.6862, 3.6319, 3.6858", \
          "3.0875, 3.0542, 2.9818, 3.5610, 3.6039", \
          "3.6885, 3.6521, 3.5725, 3.7007, 3.6751" );
        }
        fall_power (dsm_energy) {
          values ( \
          "4.5922, 4.5383, 4.4291, 4.2675, 4.0830", \
          "4.6885, 4.6313, 4.5111, 4.3175, 4.0803", \
          "4.8473, 4.7960, 4.6875, 4.4960, 4.2401", \
          "5.2251, 5.1768, 5.0720, 4.8776, 4.5916", \
          "5.9022, 5.8523, 5.7457, 5.5455, 5.2300" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "206.95, 230.67, 286.85, 429.71, 805.57", \
          "221.54, 245.39, 301.84, 445.19, 820.73", \
          "277.29, 301.16, 357.70, 501.45, 878.34", \
          "483.75, 507.78, 564.30, 708.10, 1085.5", \
          "1088.1, 1149.2, 1257.3, 1442.9, 1830.0" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "199.76, 231.58, 315.11, 535.95, 1119.6", \
          "199.76, 231.59, 315.12, 535.99, 1119.6", \
          "199.65, 231.53, 315.09, 535.95, 1119.6", \
          "230.77, 255.52, 326.86, 537.22, 1119.6", \
          "610.76, 626.66, 661.42, 765.08, 1200.2" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "169.62, 174.40, 185.46, 211.23, 276.42", \
          "183.99, 188.80, 199.98, 226.04, 290.77", \
          "239.85, 244.67, 255.90, 282.17, 348.00", \
          "447.90, 452.71, 463.92, 490.23, 556.13", \
          "1011.5, 1021.7, 1042.5, 1079.8, 1212.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "23.197, 27.288, 38.778, 70.283, 157.08", \
          "23.257, 27.331, 38.768, 70.269, 157.11", \
          "23.331, 27.400, 38.772, 70.286, 157.09", \
          "24.180, 27.981, 39.099, 70.447, 157.05", \
          "95.084, 89.086, 82.849, 100.62, 374.67" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "6.1938, 6.1914, 6.1873, 6.1886, 6.1816", \
          "6.1450, 6.1505, 6.1556, 6.1539, 6.1138", \
          "6.0841, 6.0894, 6.0994, 6.1151, 6.1187", \
          "6.0241, 6.0302, 6.0429, 6.0596, 6.0842", \
          "6.1238, 6.1158, 6.1015, 6.0834, 6.0710" );
        }
        fall_power (dsm_energy) {
          values ( \
          "5.6283, 5.6344, 5.6417, 5.6503, 5.6291", \
          "5.5689, 5.5791, 5.5900, 5.5891, 5.5793", \
          "5.4970, 5.5065, 5.5201, 5.5296, 5.5083", \
          "5.4170, 5.4264, 5.4448, 5.4704, 5.4651", \
          "5.5428, 5.5469, 5.5609, 5.5846, 3.8814" );
        }
      }
    }
  }

  cell (dsm_and2_2) {
    area : 27.5264;
    cell_leakage_power : 7.2861;
    pg_pin (VPWR) {
      pg_type      : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type      : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type      : pwell;
      voltage_name : VNB;
    }
    leakage_power () {
      when  : "!A&!B";
      value : 3.7818;
    }
    leakage_power () {
      when  : "!A&B";
      value : 7.8370;
    }
    leakage_power () {
      when  : "A&!B";
      value : 11.611;
    }
    leakage_power () {
      when  : "A&B";
      value : 5.9150;
    }
    pin (A) {
      direction          : input;
      capacitance        : 3.5638;
      rise_capacitance   : 3.5610;
      fall_capacitance   : 3.5666;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 2.5637;
      rise_capacitance   : 2.5647;
      fall_capacitance   : 2.5626;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "A&B";
      max_capacitance    : 119.83;
      max_transition     : 1759.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "97.714, 124.91, 197.26, 388.17, 887.91", \
          "115.98, 143.16, 215.61, 407.09, 906.87", \
          "182.11, 209.03, 281.04, 472.13, 972.28", \
          "400.47, 428.11, 501.02, 691.48, 1188.8", \
          "967.42, 998.62, 1076.8, 1281.2, 1810.9" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "80.870, 122.40, 231.05, 513.13, 1244.3", \
          "80.917, 122.43, 231.06, 513.13, 1244.3", \
          "81.200, 122.65, 231.18, 513.14, 1244.3", \
          "81.783, 123.22, 231.44, 513.12, 1244.3", \
          "103.31, 137.90, 238.58, 517.57, 1247.9" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "208.05, 216.67, 232.41, 261.97, 330.60", \
          "222.61, 231.28, 247.13, 276.97, 345.18", \
          "278.58, 287.16, 303.04, 333.11, 402.38", \
          "486.77, 495.48, 511.44, 541.76, 610.89", \
          "1127.5, 1145.3, 1174.4, 1217.2, 1292.7" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "57.972, 60.045, 67.660, 97.216, 192.90", \
          "57.999, 60.046, 67.646, 97.127, 192.90", \
          "57.949, 59.977, 67.519, 97.121, 192.93", \
          "57.298, 59.376, 67.120, 97.007, 192.87", \
          "124.72, 123.49, 122.69, 136.42, 212.82" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.8273, 1.8194, 1.8072, 1.7953, 1.7400", \
          "1.8221, 1.8183, 1.8091, 1.7893, 1.7383", \
          "1.8132, 1.8089, 1.8004, 1.7862, 1.7858", \
          "1.8112, 1.8063, 1.7983, 1.7901, 1.7712", \
          "1.8715, 1.8647, 1.8537, 1.8399, 1.8224" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5034, 2.4841, 2.4493, 2.4066, 2.3711", \
          "2.4934, 2.4760, 2.4426, 2.3970, 2.3529", \
          "2.5003, 2.4831, 2.4521, 2.4076, 2.3641", \
          "2.5972, 2.5806, 2.5482, 2.4953, 2.4278", \
          "2.8327, 2.8105, 2.7684, 2.7006, 2.6088" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "102.56, 132.22, 208.58, 403.52, 906.02", \
          "120.65, 150.27, 226.74, 422.23, 925.04", \
          "186.00, 215.60, 292.13, 488.02, 991.88", \
          "402.11, 431.26, 507.67, 703.68, 1207.9", \
          "982.30, 1013.4, 1087.5, 1280.6, 1784.4" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "79.440, 121.55, 230.64, 513.09, 1244.3", \
          "79.435, 121.55, 230.64, 513.09, 1244.3", \
          "79.439, 121.55, 230.63, 513.08, 1244.3", \
          "79.751, 121.60, 230.58, 513.06, 1244.3", \
          "121.91, 150.10, 241.66, 515.01, 1244.5" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "259.97, 271.46, 290.75, 322.85, 388.54", \
          "274.45, 285.96, 305.36, 337.76, 402.92", \
          "329.92, 341.43, 360.85, 393.40, 459.68", \
          "537.33, 548.87, 568.36, 600.82, 667.38", \
          "1221.6, 1241.8, 1273.2, 1317.1, 1389.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "54.252, 56.560, 63.441, 89.830, 173.46", \
          "54.247, 56.562, 63.447, 89.783, 173.38", \
          "54.275, 56.600, 63.513, 89.845, 173.39", \
          "54.598, 56.994, 63.852, 90.037, 173.42", \
          "106.13, 103.29, 101.81, 116.94, 186.09" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.2122, 2.2222, 2.2337, 2.2380, 2.2579", \
          "2.1987, 2.2096, 2.2209, 2.2238, 2.2080", \
          "2.1532, 2.1635, 2.1790, 2.1922, 2.1942", \
          "2.1025, 2.1119, 2.1262, 2.1434, 2.1490", \
          "2.1274, 2.1314, 2.1374, 2.1469, 2.1557" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2950, 2.3110, 2.3348, 2.3577, 2.3688", \
          "2.2814, 2.2982, 2.3231, 2.3441, 2.3429", \
          "2.2624, 2.2780, 2.3016, 2.3244, 2.3373", \
          "2.2374, 2.2481, 2.2657, 2.2880, 2.3036", \
          "2.2595, 2.2605, 2.2676, 2.2824, 2.3047" );
        }
      }
    }
  }

  cell (dsm_fill_1) {
    area : 2.5024;
    pg_pin (VPWR) {
      pg_type      : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type      : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type      : pwell;
      voltage_name : VNB;
    }
  }

  cell (dsm_buf_4) {
    area : 15.0144;
    cell_leakage_power : 5.8731;
    pg_pin (VPWR) {
      pg_type      : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type      : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type      : pwell;
      voltage_name : VNB;
    }
    leakage_power () {
      when  : "!A";
      value : 6.1227;
    }
    leakage_power () {
      when  : "A";
      value : 5.6234;
    }
    pin (A) {
      direction          : input;
      capacitance        : 3.0036;
      rise_capacitance   : 3.0031;
      fall_capacitance   : 3.0041;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "A";
      max_capacitance    : 119.83;
      max_transition     : 1759.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "77.208, 93.125, 132.87, 233.69, 493.35", \
          "95.458, 111.33, 151.05, 252.15, 511.90", \
          "161.24, 176.97, 216.61, 317.97, 579.36", \
          "387.89, 403.24, 442.37, 543.45, 804.87", \
          "1002.9, 1026.7, 1070.7, 1170.7, 1428.7" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "36.880, 57.072, 109.53, 245.78, 599.47", \
          "36.877, 57.080, 109.53, 245.79, 599.47", \
          "36.885, 57.088, 109.53, 245.78, 599.47", \
          "38.955, 57.935, 109.67, 245.79, 599.46", \
          "90.637, 99.434, 133.57, 255.02, 601.74" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "155.71, 163.59, 176.15, 194.87, 228.55", \
          "171.06, 178.96, 191.61, 210.60, 243.86", \
          "228.01, 235.89, 248.56, 267.80, 302.17", \
          "437.32, 445.37, 458.27, 477.71, 512.48", \
          "984.56, 1008.9, 1044.9, 1089.7, 1144.3" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "37.654, 40.364, 45.669, 58.712, 97.078", \
          "37.652, 40.374, 45.713, 58.731, 97.228", \
          "37.693, 40.425, 45.803, 58.801, 97.023", \
          "38.963, 41.500, 46.543, 59.063, 97.314", \
          "129.16, 129.72, 129.77, 131.66, 149.81" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.6826, 1.7128, 1.7498, 1.7849, 1.8184", \
          "1.6715, 1.7010, 1.7326, 1.7599, 1.7972", \
          "1.6214, 1.6453, 1.6738, 1.7111, 1.7354", \
          "1.5581, 1.5777, 1.6052, 1.6371, 1.6726", \
          "1.5911, 1.5964, 1.6134, 1.6389, 1.6651" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5738, 2.6029, 2.6433, 2.6802, 2.6930", \
          "2.5601, 2.5899, 2.6308, 2.6633, 2.6620", \
          "2.5380, 2.5638, 2.5987, 2.6330, 2.6528", \
          "2.5001, 2.5176, 2.5450, 2.5792, 2.6127", \
          "2.5883, 2.5842, 2.5865, 2.6009, 2.6280" );
        }
      }
    }
  }

  cell (dsm_xor2_2) {
    area : 22.5216;
    cell_leakage_power : 6.0817;
    pg_pin (VPWR) {
      pg_type      : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type      : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type      : pwell;
      voltage_name : VNB;
    }
    leakage_power () {
      when  : "!A&!B";
      value : 6.6134;
    }
    leakage_power () {
      when  : "!A&B";
      value : 4.4883;
    }
    leakage_power () {
      when  : "A&!B";
      value : 5.5504;
    }
    leakage_power () {
      when  : "A&B";
      value : 7.6747;
    }
    pin (A) {
      direction          : input;
      capacitance        : 4.0906;
      rise_capacitance   : 4.0930;
      fall_capacitance   : 4.0883;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 2.4608;
      rise_capacitance   : 2.4607;
      fall_capacitance   : 2.4609;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "A^B";
      max_capacitance    : 119.83;
      max_transition     : 1759.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "240.84, 271.61, 349.64, 550.72, 1072.0", \
          "255.20, 286.01, 364.15, 565.54, 1086.3", \
          "311.44, 342.27, 420.44, 622.03, 1143.8", \
          "519.89, 550.75, 628.97, 830.44, 1352.2", \
          "1170.7, 1210.2, 1289.4, 1488.2, 2007.7" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "54.744, 93.809, 198.24, 470.74, 1178.1", \
          "54.749, 93.808, 198.24, 470.74, 1178.1", \
          "54.754, 93.813, 198.24, 470.74, 1178.1", \
          "54.754, 93.830, 198.25, 470.74, 1178.1", \
          "105.57, 125.16, 209.02, 472.49, 1178.3" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "254.37, 270.70, 294.42, 330.03, 396.27", \
          "272.35, 288.74, 312.75, 349.48, 416.06", \
          "332.39, 348.79, 372.89, 409.94, 478.16", \
          "518.05, 534.45, 558.58, 595.66, 664.38", \
          "1029.5, 1062.8, 1105.8, 1158.2, 1235.9" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "56.897, 61.598, 72.399, 100.90, 180.91", \
          "56.900, 61.612, 72.414, 101.01, 180.85", \
          "56.891, 61.633, 72.446, 101.11, 180.80", \
          "56.910, 61.696, 72.559, 101.14, 180.82", \
          "123.73, 124.52, 125.98, 139.80, 204.08" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.0951, 2.1040, 2.1134, 2.1265, 2.1386", \
          "2.0885, 2.0988, 2.1091, 2.1197, 2.1177", \
          "2.1078, 2.1177, 2.1288, 2.1416, 2.1541", \
          "2.1780, 2.1888, 2.1998, 2.2103, 2.2222", \
          "1.1764, 1.1822, 1.1931, 1.2062, 1.2200" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.2734, 1.2846, 1.3038, 1.3137, 1.3115", \
          "1.2735, 1.2887, 1.3039, 1.3131, 1.3077", \
          "1.2599, 1.2751, 1.2955, 1.3092, 1.3171", \
          "1.2590, 1.2729, 1.2898, 1.3052, 1.3169", \
          "1.9593, 1.9595, 1.9649, 1.9765, 1.9912" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "316.02, 347.02, 425.43, 626.97, 1148.6", \
          "330.64, 361.65, 440.17, 641.98, 1163.2", \
          "386.48, 417.54, 496.12, 698.15, 1220.3", \
          "594.26, 625.38, 703.98, 906.00, 1428.4", \
          "1215.0, 1246.0, 1324.3, 1526.2, 2048.7" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "54.948, 93.975, 198.38, 470.87, 1178.3", \
          "54.948, 93.976, 198.38, 470.86, 1178.3", \
          "54.962, 93.980, 198.38, 470.86, 1178.3", \
          "54.956, 93.998, 198.39, 470.86, 1178.3", \
          "56.721, 94.685, 198.55, 470.88, 1178.3" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "380.79, 396.81, 420.51, 457.14, 525.56", \
          "395.65, 411.70, 435.49, 472.40, 540.32", \
          "451.59, 467.63, 491.47, 528.61, 597.58", \
          "656.49, 672.55, 696.46, 733.64, 802.79", \
          "1360.1, 1378.9, 1406.0, 1446.2, 1516.8" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "55.768, 60.606, 71.608, 100.66, 180.54", \
          "55.767, 60.603, 71.629, 100.66, 180.56", \
          "55.773, 60.607, 71.643, 100.66, 180.59", \
          "55.857, 60.688, 71.811, 100.79, 180.52", \
          "68.712, 72.205, 81.117, 107.03, 183.25" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.4314, 2.4456, 2.4635, 2.4862, 2.5090", \
          "2.4197, 2.4343, 2.4525, 2.4724, 2.4841", \
          "2.4006, 2.4154, 2.4340, 2.4556, 2.4773", \
          "2.3700, 2.3860, 2.4044, 2.4268, 2.4481", \
          "2.3715, 2.3836, 2.3986, 2.4186, 2.4425" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2839, 2.2878, 2.2986, 2.3170, 2.3319", \
          "2.2745, 2.2792, 2.2905, 2.3073, 2.3114", \
          "2.2627, 2.2671, 2.2784, 2.2959, 2.3112", \
          "2.2460, 2.2494, 2.2586, 2.2723, 2.2878", \
          "2.2705, 2.2685, 2.2681, 2.2758, 2.2911" );
        }
      }
    }
  }

  cell (dsm_fa_2) {
    area : 50.0480;
    cell_leakage_power : 12.940;
    pg_pin (VPWR) {
      pg_type      : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type      : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type      : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type      : pwell;
      voltage_name : VNB;
    }
    leakage_power () {
      when  : "!A&!B&!CI";
      value : 14.290;
    }
    leakage_power () {
      when  : "!A&!B&CI";
      value : 13.716;
    }
    leakage_power () {
      when  : "!A&B&!CI";
      value : 11.103;
    }
    leakage_power () {
      when  : "!A&B&CI";
      value : 12.653;
    }
    leakage_power () {
      when  : "A&!B&!CI";
      value : 13.715;
    }
    leakage_power () {
      when  : "A&!B&CI";
      value : 12.165;
    }
    leakage_power () {
      when  : "A&B&!CI";
      value : 14.778;
    }
    leakage_power () {
      when  : "A&B&CI";
      value : 11.102;
    }
    pin (A) {
      direction          : input;
      capacitance        : 3.8668;
      rise_capacitance   : 3.8654;
      fall_capacitance   : 3.8683;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 2.0939;
      rise_capacitance   : 2.0937;
      fall_capacitance   : 2.0940;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (CI) {
      direction          : input;
      capacitance        : 2.2143;
      rise_capacitance   : 2.2129;
      fall_capacitance   : 2.2156;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction          : output;
      function           : "A^B^CI";
      max_capacitance    : 119.83;
      max_transition     : 1759.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "608.13, 639.10, 717.14, 918.10, 1439.3", \
          "623.06, 654.07, 732.20, 933.45, 1454.2", \
          "679.62, 710.62, 788.74, 990.25, 1512.0", \
          "891.56, 922.60, 1000.9, 1202.4, 1724.3", \
          "1629.9, 1660.9, 1739.1, 1940.9, 2463.4" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "53.548, 91.878, 195.85, 468.20, 1175.6", \
          "53.558, 91.879, 195.85, 468.20, 1175.6", \
          "53.560, 91.874, 195.84, 468.20, 1175.6", \
          "53.448, 91.824, 195.83, 468.19, 1175.6", \
          "53.442, 91.816, 195.83, 468.19, 1175.6" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "605.58, 623.72, 649.15, 686.44, 754.47", \
          "620.60, 638.78, 664.32, 701.88, 769.41", \
          "677.50, 695.69, 721.21, 759.02, 827.60", \
          "891.31, 909.55, 935.15, 973.06, 1041.8", \
          "1631.2, 1649.5, 1675.3, 1713.5, 1782.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "60.145, 63.168, 72.446, 99.560, 177.96", \
          "60.181, 63.197, 72.450, 99.565, 177.92", \
          "60.253, 63.245, 72.472, 99.564, 178.00", \
          "60.504, 63.446, 72.592, 99.587, 178.05", \
          "61.252, 64.169, 73.065, 99.984, 178.31" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "5.1006, 5.1105, 5.1208, 5.1342, 5.1441", \
          "5.1036, 5.1147, 5.1257, 5.1361, 5.1364", \
          "5.1321, 5.1424, 5.1535, 5.1662, 5.1778", \
          "5.2522, 5.2640, 5.2762, 5.2886, 5.3044", \
          "5.4989, 5.5107, 5.5240, 5.5379, 5.5503" );
        }
        fall_power (dsm_energy) {
          values ( \
          "5.3521, 5.3678, 5.3801, 5.3899, 5.3916", \
          "5.3650, 5.3812, 5.3940, 5.4014, 5.3918", \
          "5.4339, 5.4472, 5.4598, 5.4700, 5.4700", \
          "5.8113, 5.8230, 5.8354, 5.8462, 5.8459", \
          "6.5990, 6.6105, 6.6257, 6.6386, 6.6420" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "604.42, 636.16, 715.23, 917.48, 1438.7", \
          "619.47, 651.11, 730.28, 932.79, 1453.5", \
          "675.58, 707.09, 786.35, 989.07, 1510.8", \
          "880.43, 911.89, 991.23, 1193.9, 1715.9", \
          "1595.8, 1627.1, 1706.5, 1909.2, 2431.5" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "54.559, 93.135, 197.96, 469.53, 1175.7", \
          "54.565, 93.133, 197.96, 469.54, 1175.7", \
          "54.523, 93.139, 197.96, 469.54, 1175.7", \
          "54.564, 93.158, 197.96, 469.53, 1175.7", \
          "54.901, 93.231, 197.93, 469.49, 1175.7" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "672.09, 689.38, 714.36, 752.46, 822.13", \
          "687.02, 704.34, 729.42, 767.78, 836.94", \
          "743.01, 760.33, 785.47, 824.05, 894.20", \
          "947.83, 965.15, 990.36, 1029.0, 1099.4", \
          "1659.6, 1676.9, 1702.2, 1741.0, 1811.8" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "55.590, 60.538, 71.859, 101.06, 180.32", \
          "55.595, 60.545, 71.865, 101.07, 180.34", \
          "55.596, 60.545, 71.823, 101.05, 180.24", \
          "55.575, 60.493, 71.890, 101.19, 180.45", \
          "55.784, 60.937, 72.422, 101.43, 180.40" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "4.7193, 4.7197, 4.7357, 4.7523, 4.7708", \
          "4.7120, 4.7123, 4.7280, 4.7435, 4.7468", \
          "4.7035, 4.7019, 4.7173, 4.7339, 4.7497", \
          "4.6661, 4.6880, 4.7032, 4.7197, 4.7372", \
          "4.6949, 4.7054, 4.7205, 4.7386, 4.7606" );
        }
        fall_power (dsm_energy) {
          values ( \
          "3.3477, 3.3936, 3.4093, 3.4240, 3.4357", \
          "3.3449, 3.3857, 3.4016, 3.4151, 3.4132", \
          "3.3469, 3.3747, 3.3911, 3.4061, 3.4138", \
          "3.3464, 3.3611, 3.3776, 3.3927, 3.4020", \
          "3.3671, 3.3808, 3.3968, 3.4148, 3.4307" );
        }
      }
      timing () {
        related_pin  : "CI";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "406.72, 438.58, 517.61, 719.14, 1240.1", \
          "421.54, 453.43, 532.55, 734.36, 1254.8", \
          "477.32, 509.20, 588.37, 790.39, 1311.9", \
          "685.09, 717.04, 796.31, 998.31, 1520.0", \
          "1409.8, 1441.9, 1521.1, 1723.1, 2244.9" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "56.922, 94.785, 198.29, 469.23, 1175.6", \
          "56.924, 94.783, 198.28, 469.23, 1175.6", \
          "56.943, 94.788, 198.29, 469.23, 1175.6", \
          "57.000, 94.797, 198.23, 469.19, 1175.6", \
          "59.642, 96.019, 198.54, 469.26, 1175.6" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "409.59, 426.90, 451.97, 490.06, 559.61", \
          "424.32, 441.65, 466.84, 505.20, 574.32", \
          "480.04, 497.37, 522.60, 561.18, 631.30", \
          "685.39, 702.73, 727.98, 766.57, 836.88", \
          "1402.1, 1421.7, 1449.2, 1489.7, 1560.8" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "55.940, 60.878, 72.009, 101.09, 180.31", \
          "55.941, 60.875, 72.020, 101.10, 180.30", \
          "55.953, 60.856, 72.007, 101.07, 180.21", \
          "55.944, 60.889, 72.105, 101.26, 180.38", \
          "65.819, 69.309, 78.531, 105.01, 181.66" );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (dsm_energy) {
          values ( \
          "3.6720, 3.6838, 3.6970, 3.7138, 3.7305", \
          "3.6627, 3.6755, 3.6888, 3.7034, 3.7149", \
          "3.6475, 3.6602, 3.6736, 3.6893, 3.7055", \
          "3.6168, 3.6298, 3.6438, 3.6597, 3.6758", \
          "3.5979, 3.6039, 3.6159, 3.6313, 3.6472" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.3653, 2.3740, 2.3888, 2.4103, 2.4241", \
          "2.3549, 2.3640, 2.3792, 2.3993, 2.4088", \
          "2.3403, 2.3489, 2.3643, 2.3852, 2.3990", \
          "2.3238, 2.3322, 2.3453, 2.3632, 2.3830", \
          "2.3453, 2.3465, 2.3522, 2.3635, 2.3795" );
        }
      }
    }
    pin (CO) {
      direction          : output;
      function           : "(A&B)|(A&CI)|(B&CI)";
      max_capacitance    : 119.83;
      max_transition     : 1759.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "501.59, 533.05, 611.94, 813.31, 1332.9", \
          "519.93, 551.44, 630.55, 832.73, 1352.6", \
          "579.85, 611.38, 690.60, 893.12, 1414.8", \
          "784.22, 815.78, 895.05, 1097.7, 1619.8", \
          "1401.3, 1431.6, 1509.3, 1710.4, 2232.1" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "54.943, 93.191, 197.62, 469.21, 1175.5", \
          "54.948, 93.193, 197.62, 469.20, 1175.5", \
          "54.960, 93.193, 197.62, 469.20, 1175.5", \
          "55.001, 93.215, 197.62, 469.20, 1175.5", \
          "55.334, 93.179, 196.85, 468.52, 1175.4" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "561.35, 579.88, 606.37, 646.02, 716.96", \
          "574.19, 592.70, 619.25, 659.14, 729.68", \
          "623.42, 641.98, 668.58, 708.57, 779.90", \
          "806.09, 824.68, 851.32, 891.44, 962.87", \
          "1471.6, 1490.7, 1517.8, 1558.1, 1629.8" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "58.083, 63.081, 74.163, 102.82, 181.19", \
          "58.074, 63.088, 74.165, 102.83, 181.19", \
          "58.058, 63.064, 74.137, 102.85, 181.21", \
          "58.019, 62.993, 74.166, 102.89, 181.31", \
          "61.342, 65.284, 75.803, 103.74, 181.45" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "4.1420, 4.1563, 4.1676, 4.1872, 4.1825", \
          "4.1512, 4.1689, 4.1793, 4.1821, 4.1690", \
          "4.1464, 4.1613, 4.1757, 4.1934, 4.2038", \
          "4.1545, 4.1670, 4.1820, 4.1993, 4.2164", \
          "3.8815, 3.8690, 3.8586, 3.8565, 3.8654" );
        }
        fall_power (dsm_energy) {
          values ( \
          "4.6704, 4.7317, 4.7463, 4.7627, 4.7672", \
          "4.6674, 4.7158, 4.7312, 4.7450, 4.7462", \
          "4.6712, 4.6948, 4.7105, 4.7257, 4.7378", \
          "4.6571, 4.6700, 4.6862, 4.7030, 4.7162", \
          "4.6734, 4.6827, 4.6983, 4.7157, 4.7301" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "565.64, 597.11, 676.12, 878.04, 1399.7", \
          "583.38, 614.92, 694.12, 896.76, 1418.8", \
          "647.59, 679.11, 758.33, 960.73, 1482.3", \
          "845.68, 877.24, 956.52, 1159.2, 1681.3", \
          "1366.0, 1397.6, 1476.8, 1679.4, 2201.6" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "54.924, 93.184, 197.61, 469.20, 1175.5", \
          "54.928, 93.184, 197.61, 469.20, 1175.5", \
          "54.933, 93.187, 197.61, 469.20, 1175.5", \
          "54.979, 93.207, 197.61, 469.20, 1175.5", \
          "55.136, 93.313, 197.62, 469.19, 1175.5" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "706.70, 725.52, 751.95, 791.43, 862.17", \
          "721.79, 740.47, 766.98, 806.77, 876.94", \
          "777.86, 796.44, 823.06, 863.04, 934.25", \
          "982.81, 1001.3, 1028.0, 1067.9, 1139.4", \
          "1695.1, 1713.6, 1740.2, 1780.4, 1852.2" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "58.004, 63.082, 74.168, 102.76, 181.15", \
          "58.021, 63.075, 74.174, 102.80, 181.18", \
          "57.984, 63.068, 74.121, 102.85, 181.12", \
          "58.097, 62.992, 74.165, 102.90, 181.13", \
          "58.107, 63.151, 74.565, 103.36, 181.23" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "4.4640, 4.5094, 4.5204, 4.5380, 4.5578", \
          "4.4558, 4.5002, 4.5142, 4.5171, 4.5369", \
          "4.4366, 4.4708, 4.4857, 4.5017, 4.5185", \
          "4.4310, 4.4453, 4.4602, 4.4762, 4.4968", \
          "4.4555, 4.4687, 4.4843, 4.4998, 4.5225" );
        }
        fall_power (dsm_energy) {
          values ( \
          "4.7174, 4.6922, 4.7357, 4.7517, 4.7635", \
          "4.7108, 4.6906, 4.7280, 4.7427, 4.7416", \
          "4.7022, 4.6919, 4.7173, 4.7332, 4.7437", \
          "4.6955, 4.6863, 4.7032, 4.7190, 4.7304", \
          "4.6911, 4.7042, 4.7205, 4.7369, 4.7515" );
        }
      }
      timing () {
        related_pin  : "CI";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "170.77, 202.48, 282.11, 485.36, 1005.9", \
          "188.53, 220.29, 300.06, 503.83, 1024.4", \
          "251.51, 283.21, 362.95, 566.89, 1088.7", \
          "471.96, 503.48, 583.01, 786.88, 1309.1", \
          "1141.6, 1177.3, 1258.2, 1461.1, 1982.1" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "53.842, 93.093, 198.83, 470.87, 1175.8", \
          "53.852, 93.094, 198.83, 470.87, 1175.8", \
          "53.878, 93.122, 198.86, 470.90, 1175.9", \
          "54.107, 93.207, 198.85, 470.86, 1175.8", \
          "75.241, 106.95, 204.57, 471.68, 1175.7" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "451.65, 470.52, 497.36, 537.08, 607.58", \
          "466.45, 485.35, 512.29, 552.27, 622.28", \
          "522.23, 541.15, 568.13, 608.31, 679.36", \
          "727.38, 746.35, 773.35, 813.57, 884.76", \
          "1453.1, 1473.7, 1501.8, 1542.7, 1614.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "60.650, 64.791, 75.082, 103.16, 180.98", \
          "60.644, 64.788, 75.082, 103.18, 181.03", \
          "60.627, 64.760, 75.037, 103.21, 181.07", \
          "60.888, 64.918, 75.191, 103.35, 181.15", \
          "69.594, 71.083, 78.762, 104.94, 181.90" );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (dsm_energy) {
          values ( \
          "3.1633, 3.1752, 3.1906, 3.2806, 3.2886", \
          "3.1542, 3.1699, 3.1837, 3.2628, 3.2543", \
          "3.1923, 3.2059, 3.2202, 3.2355, 3.2447", \
          "3.1464, 3.1571, 3.1681, 3.1819, 3.2044", \
          "3.1380, 3.1417, 3.1477, 3.1566, 3.1703" );
        }
        fall_power (dsm_energy) {
          values ( \
          "3.6715, 3.6845, 3.6970, 3.7161, 3.7296", \
          "3.6639, 3.6760, 3.6887, 3.7057, 3.7125", \
          "3.6516, 3.6608, 3.6736, 3.6914, 3.7053", \
          "3.6257, 3.6327, 3.6437, 3.6588, 3.6726", \
          "3.6121, 3.6126, 3.6158, 3.6248, 3.6389" );
        }
      }
    }
  }

}
