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
 *                 at least the heaviest net, 124.51 fF
 *   heaviest net  9 x dsm_xnor2_2 B, 1 x the largest input of the library,
 *                 and 1.5 x 17.324 fF of wire
 *   slews         geometric, the reference slew in the middle and the top at first
 *                 1.2500 x 1.2 x 1218.1 ns = 1827.2 ns, the drive limit of the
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
  default_max_transition        : 1827.2;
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
    index_1 ("9.6132, 35.694, 132.53, 492.11, 1827.2");
    index_2 ("2.5431, 6.7270, 17.795, 47.071, 124.51");
  }

  power_lut_template (dsm_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("9.6132, 35.694, 132.53, 492.11, 1827.2");
    index_2 ("2.5431, 6.7270, 17.795, 47.071, 124.51");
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
      max_capacitance    : 124.51;
      max_transition     : 1827.2;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "51.816, 82.195, 160.96, 367.64, 915.46", \
          "66.037, 96.570, 175.86, 383.52, 930.76", \
          "122.66, 152.92, 232.14, 440.26, 988.57", \
          "291.95, 354.78, 445.38, 652.96, 1201.6", \
          "578.65, 777.66, 1073.7, 1441.1, 1996.0" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "46.804, 86.971, 193.25, 474.41, 1218.1", \
          "46.808, 86.976, 193.25, 474.41, 1218.1", \
          "49.624, 86.974, 193.25, 474.41, 1218.1", \
          "143.96, 156.28, 213.53, 474.41, 1218.1", \
          "459.36, 527.60, 594.90, 668.84, 1229.4" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "11.638, 14.947, 23.610, 46.202, 108.18", \
          "29.694, 33.118, 41.980, 65.277, 126.31", \
          "85.129, 95.325, 109.02, 132.65, 194.44", \
          "226.63, 264.17, 314.71, 373.71, 444.02", \
          "543.05, 668.70, 846.42, 1059.2, 1291.2" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "5.8440, 10.830, 24.062, 58.989, 151.45", \
          "7.1727, 11.287, 24.082, 59.033, 151.46", \
          "25.091, 26.658, 31.209, 59.632, 151.49", \
          "96.099, 100.58, 105.14, 109.47, 162.55", \
          "331.11, 358.85, 383.12, 398.85, 409.38" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.90519, 0.91723, 0.92484, 0.93439, 0.93427", \
          "0.87603, 0.89299, 0.91073, 0.92458, 0.92346", \
          "0.84972, 0.86392, 0.88271, 0.90261, 0.91614", \
          "0.84703, 0.85152, 0.86141, 0.87571, 0.89219", \
          "0.94546, 0.92554, 0.90305, 0.88641, 0.88147" );
        }
        fall_power (dsm_energy) {
          values ( \
          "-0.097951, -0.091786, -0.086926, -0.083144, -0.081425", \
          "-0.12094, -0.10569, -0.094041, -0.087106, -0.084385", \
          "-0.15141, -0.13424, -0.11382, -0.097677, -0.088893", \
          "-0.15353, -0.14881, -0.13688, -0.11816, -0.10080", \
          "-0.033653, -0.055811, -0.081651, -0.099929, -0.10275" );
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
      max_capacitance    : 124.51;
      max_transition     : 1827.2;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "92.150, 112.26, 169.03, 347.92, 767.19", \
          "110.96, 131.69, 186.58, 360.62, 780.29", \
          "162.51, 182.97, 238.32, 409.49, 832.39", \
          "360.10, 378.35, 429.16, 596.96, 1026.5", \
          "877.14, 899.59, 955.06, 1243.8, 1661.8" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "115.19, 150.91, 209.00, 459.20, 1113.4", \
          "115.75, 151.83, 245.59, 459.08, 1113.1", \
          "103.98, 140.01, 235.73, 458.68, 1111.9", \
          "106.16, 136.98, 224.78, 457.90, 1107.5", \
          "174.65, 193.23, 258.43, 721.20, 1152.1" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "159.58, 165.31, 176.65, 198.92, 259.20", \
          "173.63, 179.47, 191.00, 213.98, 273.54", \
          "230.17, 235.93, 247.49, 270.69, 331.14", \
          "444.30, 450.14, 461.85, 485.15, 546.19", \
          "1023.7, 1039.9, 1068.9, 1112.4, 1181.8" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "82.860, 79.581, 76.190, 90.533, 170.44", \
          "82.082, 78.645, 75.399, 90.255, 170.44", \
          "81.456, 77.683, 74.347, 89.532, 170.37", \
          "82.060, 77.432, 73.479, 89.089, 170.07", \
          "188.95, 182.73, 171.26, 162.95, 204.40" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.4010, 2.3403, 3.7764, 3.7970, 3.8123", \
          "2.5697, 2.5366, 2.4654, 3.7356, 3.7630", \
          "2.7871, 2.7562, 2.6862, 3.6333, 3.6917", \
          "3.0940, 3.0614, 2.9874, 3.5614, 3.6052", \
          "3.7173, 3.6809, 3.5997, 3.7122, 3.6830" );
        }
        fall_power (dsm_energy) {
          values ( \
          "4.5915, 4.5372, 4.4262, 4.2565, 4.0792", \
          "4.6895, 4.6311, 4.5090, 4.3158, 4.0920", \
          "4.8485, 4.7974, 4.6875, 4.4912, 4.2307", \
          "5.2334, 5.1853, 5.0793, 4.8797, 4.5845", \
          "5.9325, 5.8823, 5.7739, 5.5683, 5.2420" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "206.15, 229.74, 286.57, 433.69, 829.71", \
          "220.56, 244.30, 301.45, 449.37, 844.69", \
          "276.69, 300.45, 357.70, 505.98, 902.33", \
          "488.52, 512.47, 569.68, 718.02, 1114.9", \
          "1110.0, 1173.4, 1287.6, 1484.3, 1893.2" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "199.02, 230.59, 315.11, 542.97, 1156.9", \
          "199.03, 230.60, 315.12, 542.99, 1156.9", \
          "198.90, 230.54, 315.09, 542.95, 1156.9", \
          "232.07, 256.33, 327.93, 544.34, 1156.9", \
          "629.98, 646.46, 682.47, 787.17, 1242.0" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "169.33, 174.04, 185.20, 211.49, 280.69", \
          "183.49, 188.27, 199.59, 226.49, 294.87", \
          "239.74, 244.53, 255.90, 282.98, 352.09", \
          "453.21, 457.98, 469.35, 496.45, 565.68", \
          "1032.9, 1043.4, 1065.2, 1104.3, 1256.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "23.137, 27.211, 38.773, 71.316, 162.66", \
          "23.117, 27.222, 38.785, 71.292, 162.66", \
          "23.201, 27.283, 38.772, 71.344, 162.70", \
          "23.913, 27.719, 39.208, 71.538, 162.70", \
          "99.074, 93.511, 85.868, 103.64, 390.53" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "6.1941, 6.1913, 6.1860, 6.1871, 6.1775", \
          "6.1464, 6.1511, 6.1561, 6.1629, 6.1464", \
          "6.0838, 6.0890, 6.0994, 6.1154, 6.1245", \
          "6.0235, 6.0297, 6.0431, 6.0600, 6.0822", \
          "6.1348, 6.1266, 6.1113, 6.0902, 6.0841" );
        }
        fall_power (dsm_energy) {
          values ( \
          "5.6289, 5.6345, 5.6408, 5.6494, 5.6247", \
          "5.5703, 5.5797, 5.5905, 5.5988, 5.5941", \
          "5.4969, 5.5062, 5.5201, 5.5279, 5.5197", \
          "5.4171, 5.4261, 5.4428, 5.4732, 5.4597", \
          "5.5519, 5.5616, 5.5704, 5.5967, 3.8859" );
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
      max_capacitance    : 124.51;
      max_transition     : 1827.2;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "96.844, 123.75, 196.84, 393.24, 919.95", \
          "114.89, 141.84, 215.13, 412.74, 938.37", \
          "181.48, 208.19, 281.04, 478.17, 1004.0", \
          "404.92, 432.38, 506.24, 702.85, 1225.9", \
          "991.54, 1022.9, 1102.1, 1313.3, 1871.0" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "79.901, 121.11, 231.05, 522.00, 1290.7", \
          "79.948, 121.14, 231.06, 521.99, 1290.7", \
          "80.240, 121.36, 231.18, 522.01, 1290.7", \
          "80.847, 121.97, 231.46, 521.98, 1290.7", \
          "104.48, 138.31, 239.28, 526.67, 1294.7" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "207.62, 216.22, 232.14, 262.30, 335.10", \
          "222.00, 230.65, 246.74, 277.48, 349.50", \
          "278.34, 286.94, 303.04, 333.97, 406.66", \
          "492.02, 500.74, 516.93, 548.09, 620.75", \
          "1153.1, 1171.5, 1202.1, 1247.0, 1326.6" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "57.934, 59.990, 67.657, 98.254, 199.29", \
          "57.931, 59.985, 67.661, 98.234, 199.29", \
          "57.903, 59.916, 67.519, 98.164, 199.18", \
          "57.203, 59.276, 67.054, 98.026, 199.22", \
          "128.74, 127.63, 126.53, 140.31, 220.20" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.8264, 1.8166, 1.8019, 1.7893, 1.7437", \
          "1.8223, 1.8183, 1.8085, 1.8042, 1.7652", \
          "1.8133, 1.8090, 1.8004, 1.7852, 1.7929", \
          "1.8116, 1.8067, 1.7986, 1.7903, 1.7566", \
          "1.8757, 1.8689, 1.8575, 1.8432, 1.8253" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5039, 2.4845, 2.4490, 2.4052, 2.3706", \
          "2.4944, 2.4766, 2.4426, 2.3979, 2.3599", \
          "2.5007, 2.4836, 2.4521, 2.4066, 2.3636", \
          "2.5999, 2.5836, 2.5504, 2.4961, 2.4266", \
          "2.8435, 2.8219, 2.7784, 2.7081, 2.6131" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "101.63, 131.00, 208.18, 408.82, 938.07", \
          "119.50, 148.90, 226.27, 427.91, 956.78", \
          "185.31, 214.68, 292.13, 494.14, 1023.6", \
          "406.52, 435.42, 512.72, 714.87, 1244.9", \
          "1007.1, 1038.7, 1113.8, 1312.7, 1842.3" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "78.446, 120.25, 230.64, 521.96, 1290.7", \
          "78.444, 120.26, 230.63, 521.96, 1290.7", \
          "78.442, 120.26, 230.63, 521.95, 1290.7", \
          "78.829, 120.32, 230.58, 521.94, 1290.7", \
          "124.76, 151.93, 243.11, 524.10, 1291.0" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "259.45, 270.93, 290.48, 323.18, 392.70", \
          "273.74, 285.29, 304.97, 338.30, 406.96", \
          "329.58, 341.13, 360.85, 394.27, 463.67", \
          "542.44, 554.02, 573.80, 607.16, 676.93", \
          "1250.1, 1271.0, 1303.9, 1350.2, 1426.6" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "54.181, 56.488, 63.437, 90.755, 179.00", \
          "54.190, 56.484, 63.451, 90.784, 179.02", \
          "54.212, 56.540, 63.513, 90.805, 179.01", \
          "54.558, 56.943, 63.781, 90.973, 179.08", \
          "110.16, 107.09, 105.32, 120.52, 192.79" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.2113, 2.2202, 2.2308, 2.2394, 2.2597", \
          "2.1991, 2.2096, 2.2209, 2.2337, 2.2401", \
          "2.1528, 2.1628, 2.1790, 2.1925, 2.1943", \
          "2.1016, 2.1109, 2.1256, 2.1438, 2.1591", \
          "2.1311, 2.1339, 2.1392, 2.1501, 2.1572" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2946, 2.3105, 2.3344, 2.3573, 2.3663", \
          "2.2815, 2.2980, 2.3233, 2.3464, 2.3510", \
          "2.2619, 2.2775, 2.3016, 2.3250, 2.3347", \
          "2.2365, 2.2473, 2.2653, 2.2875, 2.3039", \
          "2.2632, 2.2640, 2.2708, 2.2849, 2.3063" );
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
      max_capacitance    : 124.51;
      max_transition     : 1827.2;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "76.587, 92.326, 132.47, 235.99, 509.99", \
          "94.616, 110.38, 150.58, 254.89, 528.71", \
          "160.86, 176.49, 216.61, 321.14, 595.87", \
          "392.95, 408.21, 447.78, 552.01, 826.85", \
          "1029.3, 1053.9, 1099.2, 1202.5, 1473.7" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "36.406, 56.447, 109.53, 250.07, 621.94", \
          "36.407, 56.457, 109.53, 250.08, 621.94", \
          "36.410, 56.466, 109.53, 250.07, 621.93", \
          "38.738, 57.422, 109.68, 250.08, 621.92", \
          "93.855, 102.18, 135.72, 259.98, 624.35" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "155.28, 163.14, 175.86, 194.79, 230.58", \
          "170.45, 178.36, 191.20, 210.72, 245.77", \
          "227.78, 235.69, 248.56, 268.29, 304.06", \
          "442.54, 450.62, 463.75, 483.70, 520.02", \
          "1004.2, 1029.5, 1067.5, 1114.9, 1172.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "37.573, 40.283, 45.666, 59.126, 99.794", \
          "37.583, 40.286, 45.707, 59.094, 99.742", \
          "37.622, 40.348, 45.803, 59.173, 99.774", \
          "39.073, 41.538, 46.626, 59.606, 99.965", \
          "133.98, 134.56, 134.56, 136.48, 155.30" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.6812, 1.7107, 1.7481, 1.7864, 1.8218", \
          "1.6711, 1.7005, 1.7330, 1.7677, 1.8228", \
          "1.6206, 1.6446, 1.6738, 1.7119, 1.7367", \
          "1.5571, 1.5762, 1.6044, 1.6367, 1.6631", \
          "1.5953, 1.6025, 1.6169, 1.6415, 1.6690" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5731, 2.6017, 2.6424, 2.6795, 2.6933", \
          "2.5599, 2.5895, 2.6309, 2.6678, 2.6772", \
          "2.5373, 2.5631, 2.5987, 2.6335, 2.6553", \
          "2.4998, 2.5168, 2.5446, 2.5792, 2.6134", \
          "2.5961, 2.5910, 2.5916, 2.6055, 2.6322" );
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
      max_capacitance    : 124.51;
      max_transition     : 1827.2;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "239.92, 270.47, 349.38, 556.53, 1105.2", \
          "254.07, 284.68, 363.75, 571.52, 1119.4", \
          "310.69, 341.33, 420.44, 628.36, 1176.9", \
          "524.43, 555.11, 634.26, 842.13, 1390.5", \
          "1201.4, 1242.1, 1322.8, 1527.8, 2073.9" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "53.852, 92.582, 198.24, 479.31, 1223.1", \
          "53.854, 92.584, 198.24, 479.31, 1223.1", \
          "53.857, 92.586, 198.24, 479.32, 1223.1", \
          "53.852, 92.606, 198.25, 479.32, 1223.1", \
          "109.17, 127.55, 210.48, 481.31, 1223.2" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "253.60, 269.89, 293.81, 329.56, 400.64", \
          "271.40, 287.91, 312.32, 349.97, 420.21", \
          "331.87, 348.39, 372.89, 410.89, 482.60", \
          "521.71, 538.23, 562.75, 600.81, 672.57", \
          "1049.2, 1083.7, 1129.0, 1183.9, 1265.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "56.769, 61.474, 72.400, 101.84, 186.10", \
          "56.766, 61.484, 72.411, 101.98, 186.15", \
          "56.765, 61.502, 72.446, 101.96, 186.20", \
          "56.794, 61.564, 72.609, 102.09, 186.22", \
          "127.84, 128.58, 129.96, 143.70, 210.69" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.0947, 2.1036, 2.1129, 2.1258, 2.1394", \
          "2.0884, 2.0986, 2.1090, 2.1220, 2.1277", \
          "2.1074, 2.1175, 2.1288, 2.1419, 2.1547", \
          "2.1786, 2.1900, 2.2012, 2.2122, 2.2225", \
          "1.1815, 1.1874, 1.1984, 1.2109, 1.2248" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.2721, 1.2816, 1.2987, 1.3052, 1.3035", \
          "1.2727, 1.2884, 1.3040, 1.3194, 1.3266", \
          "1.2589, 1.2741, 1.2955, 1.3100, 1.3146", \
          "1.2588, 1.2727, 1.2901, 1.3055, 1.3176", \
          "1.9647, 1.9642, 1.9691, 1.9805, 1.9954" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "315.09, 345.86, 425.16, 632.77, 1181.9", \
          "329.50, 360.31, 439.77, 647.97, 1196.3", \
          "385.73, 416.60, 496.12, 704.49, 1253.5", \
          "598.93, 629.87, 709.41, 917.77, 1466.9", \
          "1239.8, 1270.7, 1349.9, 1558.1, 2107.4" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "54.062, 92.751, 198.38, 479.44, 1223.2", \
          "54.059, 92.753, 198.38, 479.44, 1223.2", \
          "54.073, 92.754, 198.38, 479.44, 1223.2", \
          "54.057, 92.775, 198.39, 479.44, 1223.2", \
          "55.906, 93.607, 198.55, 479.45, 1223.2" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "380.10, 396.19, 420.23, 457.56, 529.70", \
          "394.76, 410.91, 435.09, 473.00, 544.30", \
          "451.09, 467.23, 491.47, 529.58, 601.53", \
          "661.36, 677.52, 701.82, 740.00, 812.16", \
          "1391.6, 1411.0, 1439.2, 1481.1, 1555.4" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "55.632, 60.466, 71.613, 101.52, 185.79", \
          "55.633, 60.473, 71.617, 101.58, 185.82", \
          "55.627, 60.478, 71.643, 101.63, 185.77", \
          "55.736, 60.557, 71.802, 101.71, 185.88", \
          "70.612, 73.936, 83.032, 109.73, 189.59" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.4312, 2.4453, 2.4630, 2.4864, 2.5103", \
          "2.4196, 2.4341, 2.4526, 2.4749, 2.4914", \
          "2.4002, 2.4151, 2.4340, 2.4560, 2.4804", \
          "2.3690, 2.3852, 2.4043, 2.4268, 2.4477", \
          "2.3744, 2.3850, 2.4006, 2.4209, 2.4403" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2839, 2.2876, 2.2982, 2.3164, 2.3297", \
          "2.2747, 2.2792, 2.2906, 2.3090, 2.3175", \
          "2.2626, 2.2670, 2.2784, 2.2965, 2.3111", \
          "2.2456, 2.2490, 2.2583, 2.2732, 2.2860", \
          "2.2743, 2.2710, 2.2712, 2.2782, 2.2945" );
        }
      }
    }
  }

}
