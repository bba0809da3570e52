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
 *                 8 reference slews, raised while the slowest output slew at the
 *                 largest load is above it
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
  default_max_transition        : 1613.4;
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
    index_1 ("10.887, 37.986, 132.53, 462.42, 1613.4");
    index_2 ("2.5431, 6.7270, 17.795, 47.071, 124.51");
  }

  power_lut_template (dsm_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10.887, 37.986, 132.53, 462.42, 1613.4");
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
      max_transition     : 1613.4;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "52.463, 82.857, 161.76, 368.93, 915.57", \
          "67.338, 97.872, 177.17, 384.88, 931.85", \
          "122.66, 152.92, 232.14, 440.26, 988.57", \
          "281.11, 340.30, 427.72, 635.33, 1184.0", \
          "547.87, 728.18, 993.61, 1320.1, 1868.3" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "46.807, 86.971, 193.25, 474.41, 1218.1", \
          "46.808, 86.972, 193.25, 474.41, 1218.1", \
          "49.624, 86.974, 193.25, 474.41, 1218.1", \
          "135.53, 147.22, 209.14, 474.41, 1218.1", \
          "415.84, 473.95, 530.13, 616.28, 1220.5" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "12.518, 15.792, 24.632, 48.014, 108.21", \
          "31.253, 34.718, 43.586, 66.906, 127.46", \
          "85.129, 95.325, 109.02, 132.65, 194.44", \
          "216.81, 252.15, 299.70, 355.21, 423.38", \
          "502.36, 615.20, 773.66, 962.44, 1167.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "5.8642, 10.880, 24.064, 58.960, 151.45", \
          "7.4540, 11.366, 24.090, 59.033, 151.46", \
          "25.091, 26.658, 31.209, 59.632, 151.49", \
          "90.292, 94.515, 98.805, 103.34, 160.28", \
          "296.60, 319.73, 339.67, 352.85, 362.16" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.90363, 0.91441, 0.92698, 0.93468, 0.93426", \
          "0.87462, 0.89141, 0.91032, 0.92037, 0.90805", \
          "0.84972, 0.86392, 0.88271, 0.90261, 0.91614", \
          "0.84605, 0.85118, 0.86179, 0.87674, 0.89357", \
          "0.92611, 0.90960, 0.89212, 0.88077, 0.87975" );
        }
        fall_power (dsm_energy) {
          values ( \
          "-0.098320, -0.091602, -0.086371, -0.084053, -0.081663", \
          "-0.12252, -0.10688, -0.094380, -0.087928, -0.085235", \
          "-0.15141, -0.13424, -0.11382, -0.097677, -0.088893", \
          "-0.15498, -0.14938, -0.13644, -0.11722, -0.10007", \
          "-0.056216, -0.075045, -0.095593, -0.10764, -0.10573" );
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
      max_transition     : 1613.4;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "93.411, 113.41, 169.54, 348.86, 767.25", \
          "112.35, 133.07, 188.01, 361.73, 781.30", \
          "162.51, 182.97, 238.32, 409.49, 832.39", \
          "345.15, 363.30, 414.21, 581.42, 1010.6", \
          "807.88, 829.22, 883.86, 1154.0, 1561.8" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "115.50, 151.16, 208.95, 459.18, 1113.3", \
          "115.59, 151.67, 245.48, 459.06, 1113.1", \
          "103.98, 140.01, 235.73, 458.68, 1111.9", \
          "105.20, 136.35, 224.48, 457.21, 1107.9", \
          "162.64, 182.81, 251.26, 658.84, 1127.6" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "160.21, 165.95, 177.38, 200.12, 259.24", \
          "174.94, 180.75, 192.31, 215.30, 274.61", \
          "230.17, 235.93, 247.49, 270.69, 331.14", \
          "426.62, 432.46, 444.09, 467.43, 528.47", \
          "952.83, 967.34, 993.45, 1033.1, 1099.8" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "82.784, 79.516, 76.128, 90.387, 170.39", \
          "82.053, 78.604, 75.372, 90.243, 170.40", \
          "81.456, 77.683, 74.347, 89.532, 170.37", \
          "81.153, 76.852, 73.206, 89.069, 170.37", \
          "173.25, 166.85, 155.57, 149.31, 196.19" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.4227, 2.3540, 3.7742, 3.7955, 3.8100", \
          "2.5791, 2.5454, 2.4760, 3.7268, 3.7391", \
          "2.7871, 2.7562, 2.6862, 3.6333, 3.6917", \
          "3.0755, 3.0430, 2.9692, 3.5621, 3.6103", \
          "3.6282, 3.5924, 3.5126, 3.6745, 3.6568" );
        }
        fall_power (dsm_energy) {
          values ( \
          "4.5992, 4.5401, 4.4342, 4.2649, 4.0829", \
          "4.6950, 4.6366, 4.5154, 4.3181, 4.0807", \
          "4.8485, 4.7974, 4.6875, 4.4912, 4.2307", \
          "5.2097, 5.1616, 5.0551, 4.8567, 4.5643", \
          "5.8396, 5.7903, 5.6825, 5.4783, 5.1567" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "206.84, 230.42, 287.37, 434.95, 829.78", \
          "221.86, 245.60, 302.75, 450.72, 845.78", \
          "276.69, 300.45, 357.70, 505.98, 902.33", \
          "471.08, 495.02, 552.23, 700.55, 1097.4", \
          "1033.0, 1089.0, 1189.3, 1366.9, 1770.0" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "199.01, 230.59, 315.11, 542.96, 1156.9", \
          "199.02, 230.61, 315.11, 543.01, 1156.9", \
          "198.90, 230.54, 315.09, 542.95, 1156.9", \
          "226.20, 251.28, 324.61, 543.80, 1156.9", \
          "566.96, 581.62, 615.31, 731.47, 1212.0" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "169.98, 174.68, 185.95, 212.70, 280.71", \
          "184.78, 189.57, 200.89, 227.80, 295.93", \
          "239.74, 244.53, 255.90, 282.98, 352.09", \
          "435.60, 440.40, 451.77, 478.90, 548.25", \
          "962.28, 971.67, 991.37, 1027.8, 1142.3" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "23.113, 27.203, 38.795, 71.336, 162.68", \
          "23.166, 27.181, 38.749, 71.328, 162.68", \
          "23.201, 27.283, 38.772, 71.344, 162.70", \
          "23.631, 27.688, 39.071, 71.506, 162.70", \
          "86.010, 79.783, 75.993, 96.146, 347.69" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "6.1921, 6.1861, 6.1889, 6.1867, 6.1758", \
          "6.1438, 6.1480, 6.1547, 6.1551, 6.1188", \
          "6.0838, 6.0890, 6.0994, 6.1154, 6.1245", \
          "6.0259, 6.0325, 6.0460, 6.0617, 6.0865", \
          "6.1020, 6.0954, 6.0838, 6.0667, 6.0481" );
        }
        fall_power (dsm_energy) {
          values ( \
          "5.6259, 5.6277, 5.6419, 5.6444, 5.6210", \
          "5.5673, 5.5764, 5.5886, 5.5910, 5.5665", \
          "5.4969, 5.5062, 5.5201, 5.5279, 5.5197", \
          "5.4189, 5.4285, 5.4474, 5.4683, 5.4704", \
          "5.5163, 5.5246, 5.5399, 5.5614, 3.8650" );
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
      max_transition     : 1613.4;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "97.734, 124.60, 197.90, 395.26, 919.95", \
          "116.46, 143.42, 216.70, 414.32, 939.58", \
          "181.48, 208.19, 281.04, 478.17, 1004.0", \
          "388.33, 415.66, 489.20, 685.39, 1208.7", \
          "911.31, 941.74, 1020.4, 1230.9, 1784.4" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "79.899, 121.11, 231.05, 521.99, 1290.7", \
          "79.954, 121.15, 231.06, 522.00, 1290.7", \
          "80.240, 121.36, 231.18, 522.01, 1290.7", \
          "80.735, 121.86, 231.40, 521.98, 1290.7", \
          "98.632, 133.97, 237.29, 525.94, 1293.0" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "208.30, 216.88, 232.91, 263.52, 335.14", \
          "223.29, 231.95, 248.03, 278.80, 350.55", \
          "278.34, 286.94, 303.04, 333.97, 406.66", \
          "474.29, 483.01, 499.21, 530.39, 603.04", \
          "1068.3, 1084.9, 1112.4, 1153.9, 1231.4" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "57.917, 59.962, 67.670, 98.229, 199.28", \
          "57.953, 59.971, 67.611, 98.250, 199.27", \
          "57.903, 59.916, 67.519, 98.164, 199.18", \
          "57.226, 59.314, 67.130, 98.064, 199.31", \
          "115.72, 114.58, 114.17, 130.08, 213.93" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.8290, 1.8174, 1.8131, 1.7997, 1.7450", \
          "1.8222, 1.8177, 1.8104, 1.7919, 1.7254", \
          "1.8133, 1.8090, 1.8004, 1.7852, 1.7929", \
          "1.8109, 1.8061, 1.7982, 1.7873, 1.7806", \
          "1.8629, 1.8565, 1.8457, 1.8319, 1.8136" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5037, 2.4829, 2.4497, 2.4052, 2.3700", \
          "2.4939, 2.4760, 2.4425, 2.3965, 2.3538", \
          "2.5007, 2.4836, 2.4521, 2.4066, 2.3636", \
          "2.5924, 2.5761, 2.5430, 2.4895, 2.4218", \
          "2.8099, 2.7894, 2.7472, 2.6790, 2.5870" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "102.51, 131.85, 209.22, 410.60, 938.38", \
          "121.06, 150.45, 227.83, 429.50, 958.12", \
          "185.31, 214.68, 292.13, 494.14, 1023.6", \
          "389.95, 418.92, 496.27, 698.42, 1228.5", \
          "924.52, 954.54, 1029.3, 1229.1, 1759.0" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "78.445, 120.25, 230.64, 521.96, 1290.7", \
          "78.445, 120.25, 230.64, 521.96, 1290.7", \
          "78.442, 120.26, 230.63, 521.95, 1290.7", \
          "78.669, 120.28, 230.58, 521.93, 1290.7", \
          "114.00, 143.28, 238.90, 523.29, 1290.9" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "260.13, 271.61, 291.25, 324.42, 392.72", \
          "275.02, 286.57, 306.26, 339.61, 408.00", \
          "329.58, 341.13, 360.85, 394.27, 463.67", \
          "524.80, 536.36, 556.15, 589.49, 659.19", \
          "1155.8, 1174.5, 1204.1, 1246.5, 1320.2" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "54.193, 56.493, 63.453, 90.776, 179.04", \
          "54.188, 56.494, 63.433, 90.790, 179.05", \
          "54.212, 56.540, 63.513, 90.805, 179.01", \
          "54.500, 56.870, 63.793, 90.860, 179.07", \
          "97.677, 95.138, 94.260, 111.28, 187.24" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.2125, 2.2201, 2.2373, 2.2393, 2.2612", \
          "2.1979, 2.2078, 2.2215, 2.2259, 2.2129", \
          "2.1528, 2.1628, 2.1790, 2.1925, 2.1943", \
          "2.1034, 2.1129, 2.1280, 2.1439, 2.1511", \
          "2.1208, 2.1244, 2.1318, 2.1410, 2.1570" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2941, 2.3091, 2.3349, 2.3574, 2.3650", \
          "2.2806, 2.2972, 2.3227, 2.3446, 2.3458", \
          "2.2619, 2.2775, 2.3016, 2.3250, 2.3347", \
          "2.2382, 2.2492, 2.2675, 2.2896, 2.3052", \
          "2.2511, 2.2545, 2.2620, 2.2793, 2.3008" );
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
      max_transition     : 1613.4;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "77.474, 93.176, 133.49, 237.81, 510.10", \
          "96.189, 111.95, 152.14, 256.48, 530.04", \
          "160.86, 176.49, 216.61, 321.14, 595.87", \
          "375.26, 390.52, 430.18, 534.50, 809.36", \
          "942.01, 964.28, 1007.5, 1110.4, 1382.0" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "36.404, 56.456, 109.52, 250.07, 621.94", \
          "36.401, 56.455, 109.53, 250.08, 621.94", \
          "36.410, 56.466, 109.53, 250.07, 621.93", \
          "38.136, 57.121, 109.62, 250.07, 621.93", \
          "83.196, 92.539, 129.26, 257.18, 623.44" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "156.01, 163.87, 176.68, 196.08, 230.70", \
          "171.78, 179.70, 192.56, 212.09, 246.87", \
          "227.78, 235.69, 248.56, 268.29, 304.06", \
          "424.89, 432.93, 445.99, 465.93, 502.12", \
          "937.55, 960.10, 993.81, 1036.1, 1089.0" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "37.578, 40.291, 45.681, 59.155, 99.820", \
          "37.578, 40.306, 45.708, 59.081, 99.792", \
          "37.622, 40.348, 45.803, 59.173, 99.774", \
          "38.673, 41.255, 46.420, 59.531, 99.742", \
          "118.72, 119.14, 119.19, 121.90, 143.29" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.6820, 1.7109, 1.7523, 1.7872, 1.8240", \
          "1.6701, 1.6988, 1.7327, 1.7592, 1.8020", \
          "1.6206, 1.6446, 1.6738, 1.7119, 1.7367", \
          "1.5589, 1.5790, 1.6074, 1.6404, 1.6757", \
          "1.5793, 1.5875, 1.6071, 1.6336, 1.6607" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5729, 2.6001, 2.6442, 2.6806, 2.6918", \
          "2.5590, 2.5883, 2.6306, 2.6640, 2.6646", \
          "2.5373, 2.5631, 2.5987, 2.6335, 2.6553", \
          "2.5005, 2.5184, 2.5467, 2.5818, 2.6151", \
          "2.5726, 2.5705, 2.5755, 2.5931, 2.6218" );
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
      max_transition     : 1613.4;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "240.57, 271.10, 350.12, 557.72, 1105.2", \
          "255.37, 285.98, 365.06, 572.84, 1120.5", \
          "310.69, 341.33, 420.44, 628.36, 1176.9", \
          "507.20, 537.87, 617.03, 824.78, 1373.2", \
          "1098.7, 1136.3, 1215.7, 1421.0, 1967.8" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "53.855, 92.580, 198.24, 479.31, 1223.1", \
          "53.852, 92.583, 198.24, 479.31, 1223.1", \
          "53.857, 92.586, 198.24, 479.32, 1223.1", \
          "53.833, 92.601, 198.25, 479.32, 1223.1", \
          "96.941, 118.28, 206.26, 480.43, 1223.2" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "254.61, 270.85, 295.17, 332.42, 400.35", \
          "272.86, 289.36, 313.80, 351.40, 421.06", \
          "331.87, 348.39, 372.89, 410.89, 482.60", \
          "508.10, 524.61, 549.13, 587.18, 658.92", \
          "981.43, 1012.5, 1053.3, 1104.1, 1182.9" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "56.770, 61.472, 72.406, 101.83, 186.09", \
          "56.770, 61.485, 72.423, 101.94, 186.16", \
          "56.765, 61.502, 72.446, 101.96, 186.20", \
          "56.755, 61.576, 72.577, 102.06, 186.22", \
          "114.75, 115.45, 117.30, 133.58, 203.56" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.0944, 2.1017, 2.1138, 2.1266, 2.1376", \
          "2.0886, 2.0984, 2.1094, 2.1207, 2.1203", \
          "2.1074, 2.1175, 2.1288, 2.1419, 2.1547", \
          "2.1743, 2.1855, 2.1966, 2.2069, 2.2194", \
          "1.1648, 1.1717, 1.1832, 1.1972, 1.2114" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.2749, 1.2839, 1.3078, 1.3208, 1.3013", \
          "1.2723, 1.2878, 1.3040, 1.3128, 1.2959", \
          "1.2589, 1.2741, 1.2955, 1.3100, 1.3146", \
          "1.2580, 1.2720, 1.2893, 1.3050, 1.3156", \
          "1.9479, 1.9492, 1.9561, 1.9687, 1.9837" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "315.75, 346.53, 425.93, 634.00, 1181.9", \
          "330.80, 361.63, 441.08, 649.30, 1197.4", \
          "385.73, 416.60, 496.12, 704.49, 1253.5", \
          "581.31, 612.25, 691.79, 900.14, 1449.5", \
          "1156.9, 1187.6, 1267.0, 1475.2, 2024.6" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "54.056, 92.751, 198.38, 479.44, 1223.2", \
          "54.061, 92.752, 198.38, 479.44, 1223.2", \
          "54.073, 92.754, 198.38, 479.44, 1223.2", \
          "54.064, 92.768, 198.38, 479.44, 1223.2", \
          "55.414, 93.322, 198.50, 479.45, 1223.2" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "380.79, 396.87, 421.03, 458.81, 529.75", \
          "396.07, 412.23, 436.42, 474.35, 545.38", \
          "451.09, 467.23, 491.47, 529.58, 601.53", \
          "643.98, 660.14, 684.46, 722.58, 794.82", \
          "1287.6, 1305.6, 1331.9, 1371.5, 1444.4" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "55.634, 60.463, 71.620, 101.57, 185.80", \
          "55.630, 60.465, 71.629, 101.60, 185.82", \
          "55.627, 60.478, 71.643, 101.63, 185.77", \
          "55.702, 60.523, 71.742, 101.75, 185.76", \
          "64.828, 68.269, 77.382, 104.96, 186.80" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.4307, 2.4439, 2.4636, 2.4859, 2.5091", \
          "2.4190, 2.4334, 2.4522, 2.4731, 2.4856", \
          "2.4002, 2.4151, 2.4340, 2.4560, 2.4804", \
          "2.3707, 2.3862, 2.4051, 2.4273, 2.4507", \
          "2.3673, 2.3799, 2.3963, 2.4160, 2.4337" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2833, 2.2863, 2.2989, 2.3171, 2.3278", \
          "2.2743, 2.2786, 2.2903, 2.3076, 2.3122", \
          "2.2626, 2.2670, 2.2784, 2.2965, 2.3111", \
          "2.2464, 2.2502, 2.2591, 2.2734, 2.2905", \
          "2.2647, 2.2616, 2.2631, 2.2727, 2.2859" );
        }
      }
    }
  }

}
