/* =============================================================================
 * dsm_ss_025C_0v50.lib  dsm Liberty, written by char/characterise.tcl
 * =============================================================================
 *
 * Written by make lib (tclsh char/characterise.tcl) with ngspice-45. Do not
 * edit: a change comes from the characteriser or the cells.
 *
 * Decks
 *   netlists      build/extracted/CELL.spice, written by signoff extract
 *   models        $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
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
 *                 403.80 ns and a delay of 567.12 ns at ss_025C_0v50
 *   loads         geometric, 17.795 fF in the middle (4 dsm_inv_2 inputs of
 *                 4.4486 fF at the typical corner), ratio at least 2 and the top
 *                 at least the heaviest net, 119.83 fF
 *   heaviest net  7 x dsm_xnor2_2 B, 2 x dsm_xor2_2 B, 1 x the largest dsm_fa_2 input,
 *                 and 1.5 x 29.983 fF of wire
 *   slews         geometric, the reference slew in the middle and the top at first
 *                 1.2500 x 1.2 x 3880.0 ns = 5820.1 ns, the drive limit of the
 *                 weakest drive, a margin for the input slew and the slower dsm_inv_2
 *                 edge at the reference slew and the top load. The top is raised
 *                 while the slowest output slew at the largest load is above it
 *   limits        max_capacitance and max_transition are the table edges
 *
 * Units: ns, fF, fJ for energy per transition, pW.
 */

library (dsm_ss_025C_0v50) {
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
  default_max_transition        : 5820.1;
  default_operating_conditions  : ss_025C_0v50;

  operating_conditions (ss_025C_0v50) {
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
    index_1 ("28.016, 106.36, 403.80, 1533.0, 5820.1");
    index_2 ("2.6424, 6.8571, 17.795, 46.178, 119.83");
  }

  power_lut_template (dsm_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("28.016, 106.36, 403.80, 1533.0, 5820.1");
    index_2 ("2.6424, 6.8571, 17.795, 46.178, 119.83");
  }

  cell (dsm_inv_2) {
    area : 7.5072;
    cell_leakage_power : 0.20024;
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
      value : 0.14959;
    }
    leakage_power () {
      when  : "A";
      value : 0.25089;
    }
    pin (A) {
      direction          : input;
      capacitance        : 4.3000;
      rise_capacitance   : 4.2983;
      fall_capacitance   : 4.3018;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "!A";
      max_capacitance    : 119.83;
      max_transition     : 5820.1;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "177.20, 279.98, 542.61, 1219.8, 2980.4", \
          "220.70, 324.26, 588.47, 1267.8, 3027.0", \
          "397.67, 500.71, 765.18, 1446.6, 3208.2", \
          "988.29, 1168.7, 1448.6, 2129.1, 3892.2", \
          "2192.6, 2788.4, 3654.6, 4730.9, 6498.0" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "161.09, 294.79, 641.86, 1542.6, 3880.0", \
          "161.10, 294.80, 641.86, 1542.6, 3880.1", \
          "163.68, 294.80, 641.87, 1542.6, 3880.0", \
          "409.68, 452.34, 677.46, 1542.6, 3880.1", \
          "1375.9, 1546.6, 1729.8, 2017.7, 3892.8" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "39.391, 52.638, 86.627, 172.80, 404.41", \
          "94.120, 107.55, 141.80, 229.53, 459.12", \
          "279.17, 308.66, 349.55, 438.49, 668.45", \
          "780.11, 893.40, 1044.1, 1219.0, 1457.7", \
          "1964.4, 2372.7, 2932.1, 3588.0, 4295.4" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "23.162, 42.338, 92.032, 221.05, 555.81", \
          "24.716, 42.443, 92.064, 221.06, 555.58", \
          "72.643, 77.206, 103.71, 221.11, 555.69", \
          "288.61, 300.41, 312.53, 333.70, 569.95", \
          "1064.9, 1130.4, 1184.0, 1218.7, 1242.8" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.90854, 0.91971, 0.92477, 0.93136, 0.93093", \
          "0.88245, 0.89757, 0.91289, 0.92062, 0.91715", \
          "0.85587, 0.86946, 0.88702, 0.90516, 0.91518", \
          "0.84210, 0.84994, 0.86277, 0.87886, 0.89583", \
          "0.88326, 0.87506, 0.86891, 0.86886, 0.87663" );
        }
        fall_power (dsm_energy) {
          values ( \
          "-0.084094, -0.077826, -0.075143, -0.073564, -0.071317", \
          "-0.10209, -0.090240, -0.081057, -0.075201, -0.074102", \
          "-0.13057, -0.11588, -0.098038, -0.084775, -0.077731", \
          "-0.14511, -0.13707, -0.12298, -0.10481, -0.089050", \
          "-0.090304, -0.10089, -0.11020, -0.11183, -0.10346" );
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
    cell_leakage_power : 1.9319;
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
      value : 1.8958;
    }
    leakage_power () {
      when  : "!A&B";
      value : 1.8949;
    }
    leakage_power () {
      when  : "A&!B";
      value : 1.9679;
    }
    leakage_power () {
      when  : "A&B";
      value : 1.9689;
    }
    pin (A) {
      direction          : input;
      capacitance        : 13.097;
      rise_capacitance   : 13.098;
      fall_capacitance   : 13.096;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 9.1223;
      rise_capacitance   : 9.1278;
      fall_capacitance   : 9.1169;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "!(A^B)";
      max_capacitance    : 119.83;
      max_transition     : 5820.1;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "306.96, 375.72, 564.94, 1144.5, 2480.7", \
          "366.36, 436.35, 618.83, 1183.9, 2521.0", \
          "534.05, 603.00, 786.16, 1340.4, 2686.6", \
          "1190.8, 1252.0, 1421.8, 1952.3, 3318.3", \
          "3008.2, 3078.4, 3258.1, 4182.7, 5510.7" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "375.93, 493.44, 690.98, 1485.2, 3500.2", \
          "379.53, 497.56, 798.43, 1484.9, 3499.9", \
          "349.78, 468.53, 774.05, 1483.6, 3498.0", \
          "345.71, 451.43, 740.04, 1477.3, 3490.8", \
          "522.01, 591.22, 818.29, 2151.3, 3599.9" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "538.25, 556.29, 592.51, 668.29, 879.27", \
          "581.35, 599.69, 636.46, 713.64, 922.76", \
          "758.21, 776.36, 813.16, 891.54, 1102.7", \
          "1443.8, 1462.2, 1499.6, 1579.0, 1791.6", \
          "3522.0, 3566.6, 3646.3, 3769.8, 3994.4" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "259.18, 247.59, 241.88, 304.66, 591.51", \
          "256.95, 244.99, 239.71, 303.85, 591.15", \
          "255.14, 242.47, 237.23, 302.84, 591.14", \
          "250.49, 236.77, 232.25, 300.27, 590.72", \
          "533.05, 510.67, 476.82, 471.57, 662.26" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.4208, 2.3885, 3.8511, 3.8675, 3.8653", \
          "2.5732, 2.5422, 2.4697, 3.8115, 3.8179", \
          "2.7844, 2.7545, 2.6901, 3.7242, 3.7630", \
          "3.0614, 3.0309, 2.9629, 3.6408, 3.6805", \
          "3.5240, 3.4909, 3.4190, 3.6762, 3.6789" );
        }
        fall_power (dsm_energy) {
          values ( \
          "4.5019, 4.4526, 4.3484, 4.1883, 4.0087", \
          "4.5954, 4.5401, 4.4253, 4.2375, 4.0272", \
          "4.7273, 4.6796, 4.5780, 4.3979, 4.1574", \
          "5.0461, 5.0019, 4.9067, 4.7327, 4.4700", \
          "5.5563, 5.5132, 5.4194, 5.2427, 4.9670" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "699.69, 777.04, 963.93, 1444.2, 2711.6", \
          "744.15, 821.93, 1009.6, 1491.5, 2757.1", \
          "920.22, 998.10, 1186.2, 1669.8, 2937.7", \
          "1600.7, 1678.9, 1867.1, 2351.0, 3620.6", \
          "3824.7, 3997.5, 4310.7, 4889.7, 6184.7" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "660.41, 763.40, 1034.0, 1749.2, 3642.3", \
          "660.41, 763.42, 1034.1, 1749.2, 3642.3", \
          "660.30, 763.36, 1034.0, 1749.2, 3642.2", \
          "725.27, 811.20, 1054.2, 1751.5, 3642.2", \
          "1846.6, 1893.2, 2004.1, 2372.2, 3846.1" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "574.21, 590.21, 628.50, 720.64, 961.46", \
          "617.76, 633.92, 672.52, 765.78, 1004.3", \
          "793.92, 810.09, 848.85, 942.98, 1182.9", \
          "1478.2, 1494.4, 1533.3, 1627.5, 1868.4", \
          "3562.4, 3590.8, 3651.4, 3768.2, 4160.0" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "77.342, 92.795, 135.38, 252.11, 569.24", \
          "77.479, 92.814, 135.36, 252.20, 569.20", \
          "77.562, 92.722, 135.40, 252.14, 569.31", \
          "79.068, 93.795, 135.75, 252.36, 569.34", \
          "251.53, 231.28, 235.03, 317.80, 1189.4" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "6.3004, 6.3012, 6.2955, 6.2944, 6.2820", \
          "6.2616, 6.2651, 6.2688, 6.2662, 6.2430", \
          "6.2036, 6.2083, 6.2178, 6.2299, 6.2334", \
          "6.1386, 6.1461, 6.1594, 6.1785, 6.1989", \
          "6.1410, 6.1397, 6.1391, 6.1406, 6.1520" );
        }
        fall_power (dsm_energy) {
          values ( \
          "5.6495, 5.6582, 5.6614, 5.6722, 5.6537", \
          "5.6000, 5.6082, 5.6169, 5.6153, 5.5872", \
          "5.5326, 5.5407, 5.5512, 5.5656, 5.5642", \
          "5.4467, 5.4549, 5.4718, 5.4953, 5.5246", \
          "5.4638, 5.4716, 5.4846, 5.5127, 3.8710" );
        }
      }
    }
  }

  cell (dsm_and2_2) {
    area : 27.5264;
    cell_leakage_power : 0.92468;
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
      value : 0.53365;
    }
    leakage_power () {
      when  : "!A&B";
      value : 1.0668;
    }
    leakage_power () {
      when  : "A&!B";
      value : 1.4006;
    }
    leakage_power () {
      when  : "A&B";
      value : 0.69761;
    }
    pin (A) {
      direction          : input;
      capacitance        : 3.4601;
      rise_capacitance   : 3.4609;
      fall_capacitance   : 3.4593;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 2.4891;
      rise_capacitance   : 2.4885;
      fall_capacitance   : 2.4898;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "A&B";
      max_capacitance    : 119.83;
      max_transition     : 5820.1;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "291.10, 360.96, 544.51, 1022.5, 2277.7", \
          "345.80, 415.74, 599.71, 1080.4, 2334.4", \
          "552.70, 622.45, 806.22, 1288.0, 2542.5", \
          "1285.5, 1356.2, 1541.6, 2025.0, 3279.8", \
          "3319.0, 3399.9, 3594.1, 4092.7, 5388.8" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "198.28, 296.78, 552.76, 1216.9, 2940.1", \
          "198.30, 296.80, 552.77, 1216.9, 2940.1", \
          "198.39, 296.85, 552.75, 1216.9, 2940.0", \
          "199.40, 297.28, 552.83, 1216.9, 2940.1", \
          "267.22, 344.99, 574.68, 1224.8, 2944.2" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "703.78, 731.41, 784.81, 894.74, 1170.6", \
          "748.12, 775.91, 829.56, 940.73, 1214.4", \
          "924.61, 952.15, 1006.0, 1118.0, 1393.1", \
          "1608.7, 1636.6, 1691.0, 1804.1, 2079.1", \
          "3913.6, 3964.7, 4050.2, 4190.1, 4475.7" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "182.73, 192.57, 228.06, 356.59, 746.71", \
          "182.69, 192.53, 228.23, 356.65, 746.69", \
          "182.55, 192.25, 228.32, 356.38, 746.70", \
          "181.49, 191.37, 227.23, 356.03, 746.69", \
          "354.44, 352.87, 362.62, 444.69, 784.07" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.8308, 1.8319, 1.8219, 1.7984, 1.7569", \
          "1.8237, 1.8237, 1.8215, 1.8077, 1.7766", \
          "1.8054, 1.8051, 1.8036, 1.7903, 1.8137", \
          "1.7857, 1.7854, 1.7856, 1.7766, 1.7651", \
          "1.7974, 1.7957, 1.7946, 1.7915, 1.7892" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5442, 2.5256, 2.4863, 2.4315, 2.3830", \
          "2.5335, 2.5153, 2.4782, 2.4229, 2.3740", \
          "2.5284, 2.5108, 2.4773, 2.4281, 2.3787", \
          "2.6001, 2.5851, 2.5550, 2.5058, 2.4408", \
          "2.7811, 2.7619, 2.7266, 2.6690, 2.5907" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "297.35, 370.71, 561.54, 1048.7, 2312.1", \
          "351.76, 425.13, 616.20, 1105.7, 2368.5", \
          "556.70, 629.98, 821.20, 1312.4, 2577.1", \
          "1289.2, 1361.3, 1551.5, 2042.8, 3308.3", \
          "3380.8, 3464.9, 3653.5, 4131.8, 5390.2" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "194.51, 293.68, 550.88, 1216.8, 2940.0", \
          "194.50, 293.67, 550.87, 1216.8, 2940.0", \
          "194.49, 293.67, 550.85, 1216.8, 2940.0", \
          "195.66, 293.80, 550.63, 1216.8, 2940.0", \
          "331.19, 393.20, 594.53, 1225.9, 2941.2" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "874.99, 913.21, 979.03, 1097.0, 1365.0", \
          "919.07, 957.46, 1023.6, 1142.6, 1408.2", \
          "1094.2, 1132.6, 1198.7, 1318.5, 1585.8", \
          "1776.2, 1814.6, 1880.9, 2000.6, 2268.3", \
          "4202.0, 4262.2, 4357.2, 4500.8, 4776.7" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "178.83, 189.04, 218.77, 332.87, 687.91", \
          "178.83, 189.02, 218.72, 333.06, 687.97", \
          "178.91, 189.12, 218.90, 333.07, 687.97", \
          "179.40, 189.84, 219.57, 333.46, 688.06", \
          "312.83, 307.92, 310.81, 390.63, 707.20" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.2440, 2.2568, 2.2670, 2.2724, 2.2977", \
          "2.2358, 2.2460, 2.2581, 2.2669, 2.2813", \
          "2.1980, 2.2070, 2.2195, 2.2411, 2.2360", \
          "2.1456, 2.1547, 2.1690, 2.1855, 2.2030", \
          "2.1370, 2.1413, 2.1515, 2.1618, 2.1758" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2760, 2.2896, 2.3109, 2.3349, 2.3493", \
          "2.2652, 2.2786, 2.3011, 2.3241, 2.3344", \
          "2.2473, 2.2604, 2.2816, 2.3060, 2.3229", \
          "2.2241, 2.2340, 2.2499, 2.2694, 2.2919", \
          "2.2132, 2.2163, 2.2251, 2.2404, 2.2617" );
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
    cell_leakage_power : 0.72774;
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
      value : 0.57691;
    }
    leakage_power () {
      when  : "A";
      value : 0.87856;
    }
    pin (A) {
      direction          : input;
      capacitance        : 2.9214;
      rise_capacitance   : 2.9218;
      fall_capacitance   : 2.9211;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "A";
      max_capacitance    : 119.83;
      max_transition     : 5820.1;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "272.09, 325.53, 459.58, 798.64, 1680.4", \
          "326.61, 380.03, 514.02, 854.91, 1734.8", \
          "531.91, 584.90, 718.53, 1060.5, 1942.7", \
          "1288.7, 1340.7, 1473.7, 1815.6, 2699.0", \
          "3510.5, 3581.5, 3723.3, 4060.4, 4932.9" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "125.70, 192.47, 365.80, 816.05, 1984.7", \
          "125.70, 192.47, 365.80, 816.05, 1984.7", \
          "125.73, 192.50, 365.81, 816.05, 1984.7", \
          "128.31, 193.25, 365.89, 816.06, 1984.7", \
          "265.00, 299.39, 425.75, 839.14, 1989.9" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "419.28, 438.25, 470.28, 525.05, 646.75", \
          "465.50, 484.56, 516.83, 572.67, 692.36", \
          "643.09, 662.11, 694.47, 751.26, 872.42", \
          "1322.0, 1341.8, 1375.1, 1432.4, 1554.1", \
          "3074.0, 3142.5, 3244.1, 3372.1, 3542.0" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "90.467, 98.132, 117.06, 170.79, 328.35", \
          "90.471, 98.118, 117.10, 170.74, 328.50", \
          "90.637, 98.542, 117.39, 171.21, 328.20", \
          "97.656, 103.44, 120.30, 172.19, 328.48", \
          "362.21, 362.10, 362.69, 376.99, 467.62" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.6929, 1.7233, 1.7565, 1.7859, 1.7995", \
          "1.6827, 1.7106, 1.7410, 1.7727, 1.8062", \
          "1.6406, 1.6627, 1.6882, 1.7162, 1.7592", \
          "1.5767, 1.5960, 1.6216, 1.6511, 1.6588", \
          "1.5738, 1.5829, 1.6052, 1.6346, 1.6614" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5535, 2.5819, 2.6144, 2.6419, 2.6511", \
          "2.5428, 2.5699, 2.6044, 2.6290, 2.6291", \
          "2.5192, 2.5416, 2.5706, 2.5984, 2.6144", \
          "2.4713, 2.4888, 2.5143, 2.5445, 2.5703", \
          "2.4986, 2.5044, 2.5177, 2.5408, 2.5696" );
        }
      }
    }
  }

  cell (dsm_xor2_2) {
    area : 22.5216;
    cell_leakage_power : 0.63822;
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
      value : 0.66374;
    }
    leakage_power () {
      when  : "!A&B";
      value : 0.56227;
    }
    leakage_power () {
      when  : "A&!B";
      value : 0.61278;
    }
    leakage_power () {
      when  : "A&B";
      value : 0.71408;
    }
    pin (A) {
      direction          : input;
      capacitance        : 3.9650;
      rise_capacitance   : 3.9661;
      fall_capacitance   : 3.9638;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 2.3845;
      rise_capacitance   : 2.3811;
      fall_capacitance   : 2.3879;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "A^B";
      max_capacitance    : 119.83;
      max_transition     : 5820.1;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "992.56, 1100.5, 1365.0, 2043.9, 3807.3", \
          "1036.1, 1144.1, 1408.9, 2089.0, 3850.2", \
          "1213.4, 1321.5, 1586.2, 2267.2, 4029.7", \
          "1901.1, 2009.3, 2274.5, 2955.7, 4717.4", \
          "4452.3, 4581.3, 4847.5, 5521.7, 7281.8" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "215.72, 335.68, 673.37, 1572.2, 3909.4", \
          "215.72, 335.67, 673.38, 1572.2, 3909.4", \
          "215.71, 335.68, 673.38, 1572.2, 3909.4", \
          "215.93, 335.81, 673.39, 1572.2, 3909.4", \
          "337.48, 407.71, 692.31, 1573.3, 3909.9" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "858.76, 910.05, 987.79, 1110.6, 1365.2", \
          "915.42, 966.88, 1045.1, 1171.2, 1423.5", \
          "1115.4, 1166.9, 1245.3, 1372.9, 1626.0", \
          "1759.9, 1811.5, 1890.1, 2018.4, 2273.6", \
          "3629.5, 3724.8, 3850.0, 4013.1, 4286.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "176.50, 193.28, 234.12, 344.59, 656.58", \
          "176.52, 193.27, 234.13, 344.66, 656.49", \
          "176.50, 193.34, 234.12, 344.71, 656.47", \
          "176.42, 193.28, 234.08, 345.32, 656.60", \
          "351.57, 353.33, 364.31, 435.13, 704.65" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.0954, 2.1051, 2.1139, 2.1265, 2.1394", \
          "2.0897, 2.0991, 2.1092, 2.1195, 2.1281", \
          "2.1025, 2.1120, 2.1221, 2.1351, 2.1484", \
          "2.1594, 2.1694, 2.1804, 2.1920, 2.2013", \
          "1.1426, 1.1475, 1.1615, 1.1765, 1.1919" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.2476, 1.2634, 1.2766, 1.2798, 1.2934", \
          "1.2497, 1.2632, 1.2813, 1.2825, 1.2999", \
          "1.2351, 1.2498, 1.2667, 1.2785, 1.2835", \
          "1.2231, 1.2366, 1.2520, 1.2652, 1.2763", \
          "1.8951, 1.9005, 1.9102, 1.9232, 1.9373" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "1249.2, 1358.0, 1624.1, 2304.7, 4069.6", \
          "1293.7, 1402.7, 1668.9, 2350.5, 4113.5", \
          "1470.1, 1579.1, 1845.3, 2528.0, 4292.2", \
          "2153.0, 2261.9, 2528.4, 3211.6, 4976.3", \
          "4366.0, 4475.1, 4741.2, 5423.9, 7189.2" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "216.24, 336.17, 673.87, 1572.6, 3909.9", \
          "216.24, 336.16, 673.87, 1572.6, 3909.9", \
          "216.31, 336.18, 673.88, 1572.6, 3909.9", \
          "216.45, 336.27, 673.88, 1572.6, 3909.9", \
          "219.34, 337.78, 674.15, 1572.7, 3909.9" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "1285.2, 1335.5, 1413.1, 1539.7, 1795.7", \
          "1330.1, 1380.5, 1458.5, 1586.1, 1839.8", \
          "1506.7, 1557.1, 1635.1, 1763.8, 2018.8", \
          "2181.3, 2231.8, 2310.0, 2439.2, 2694.6", \
          "4640.4, 4696.3, 4780.8, 4914.4, 5172.4" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "172.53, 189.87, 231.70, 343.41, 654.68", \
          "172.52, 189.91, 231.69, 343.57, 654.55", \
          "172.51, 189.95, 231.69, 343.75, 654.70", \
          "172.73, 190.07, 231.85, 344.41, 654.81", \
          "199.19, 212.90, 249.99, 354.15, 657.53" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.4399, 2.4542, 2.4723, 2.4946, 2.5159", \
          "2.4304, 2.4446, 2.4635, 2.4851, 2.5077", \
          "2.4138, 2.4279, 2.4462, 2.4685, 2.4891", \
          "2.3839, 2.3976, 2.4164, 2.4395, 2.4606", \
          "2.3632, 2.3786, 2.3942, 2.4137, 2.4335" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2824, 2.2871, 2.2955, 2.3094, 2.3237", \
          "2.2744, 2.2788, 2.2878, 2.3006, 2.3081", \
          "2.2637, 2.2681, 2.2768, 2.2903, 2.3069", \
          "2.2456, 2.2494, 2.2575, 2.2704, 2.2875", \
          "2.2405, 2.2406, 2.2438, 2.2517, 2.2674" );
        }
      }
    }
  }

  cell (dsm_fa_2) {
    area : 50.0480;
    cell_leakage_power : 1.3456;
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
      value : 1.3793;
    }
    leakage_power () {
      when  : "!A&!B&CI";
      value : 1.4135;
    }
    leakage_power () {
      when  : "!A&B&!CI";
      value : 1.2273;
    }
    leakage_power () {
      when  : "!A&B&CI";
      value : 1.3628;
    }
    leakage_power () {
      when  : "A&!B&!CI";
      value : 1.4134;
    }
    leakage_power () {
      when  : "A&!B&CI";
      value : 1.2778;
    }
    leakage_power () {
      when  : "A&B&!CI";
      value : 1.4638;
    }
    leakage_power () {
      when  : "A&B&CI";
      value : 1.2268;
    }
    pin (A) {
      direction          : input;
      capacitance        : 3.7458;
      rise_capacitance   : 3.7477;
      fall_capacitance   : 3.7440;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 2.0186;
      rise_capacitance   : 2.0162;
      fall_capacitance   : 2.0210;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (CI) {
      direction          : input;
      capacitance        : 2.1441;
      rise_capacitance   : 2.1457;
      fall_capacitance   : 2.1425;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction          : output;
      function           : "A^B^CI";
      max_capacitance    : 119.83;
      max_transition     : 5820.1;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "2539.0, 2650.2, 2915.3, 3594.0, 5356.6", \
          "2585.4, 2695.6, 2961.0, 3640.9, 5401.3", \
          "2764.8, 2875.3, 3140.5, 3821.2, 5582.9", \
          "3462.7, 3572.6, 3838.0, 4519.0, 6281.1", \
          "6042.7, 6152.6, 6418.0, 7099.3, 8863.6" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "212.07, 329.15, 664.41, 1562.5, 3899.7", \
          "212.10, 329.15, 664.40, 1562.5, 3899.7", \
          "212.11, 329.18, 664.41, 1562.5, 3899.7", \
          "212.12, 329.34, 664.43, 1562.5, 3899.7", \
          "212.95, 329.55, 664.45, 1562.5, 3899.7" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "2318.1, 2380.3, 2470.4, 2606.0, 2862.4", \
          "2365.0, 2426.3, 2516.3, 2653.1, 2907.1", \
          "2545.8, 2607.3, 2697.1, 2834.6, 3089.8", \
          "3248.5, 3309.8, 3399.9, 3537.0, 3793.0", \
          "5838.2, 5899.7, 5989.6, 6127.2, 6384.8" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "195.82, 212.64, 249.87, 351.76, 651.71", \
          "195.96, 212.69, 249.87, 351.77, 651.41", \
          "196.45, 212.91, 249.99, 351.90, 651.63", \
          "197.08, 212.51, 250.36, 351.86, 651.75", \
          "197.03, 213.80, 251.36, 352.08, 651.83" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "5.0641, 5.0763, 5.0870, 5.0983, 5.1093", \
          "5.0718, 5.0787, 5.0902, 5.0992, 5.1102", \
          "5.0956, 5.1036, 5.1141, 5.1252, 5.1382", \
          "5.1987, 5.2102, 5.2202, 5.2333, 5.2461", \
          "5.3895, 5.4023, 5.4124, 5.4254, 5.4411" );
        }
        fall_power (dsm_energy) {
          values ( \
          "7.9978, 8.0139, 8.0202, 8.0324, 8.0034", \
          "8.0279, 8.0381, 8.0457, 8.0571, 8.0309", \
          "8.1549, 8.1661, 8.1739, 8.1848, 8.1582", \
          "8.7530, 8.7546, 8.7790, 8.7728, 8.7574", \
          "10.100, 10.108, 10.115, 10.122, 10.125" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "2243.1, 2356.9, 2626.7, 3307.5, 5070.8", \
          "2289.5, 2402.2, 2672.2, 3354.1, 5115.1", \
          "2466.0, 2579.0, 2849.1, 3531.8, 5294.2", \
          "3145.4, 3258.2, 3525.1, 4207.0, 5969.7", \
          "5619.3, 5732.0, 6002.1, 6685.9, 8449.4" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "217.79, 336.22, 671.57, 1565.4, 3900.0", \
          "217.87, 336.21, 671.57, 1565.4, 3900.0", \
          "218.14, 336.23, 671.57, 1565.4, 3900.0", \
          "225.50, 338.88, 669.16, 1565.4, 3900.0", \
          "218.59, 336.73, 671.53, 1565.3, 3900.0" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "2277.2, 2331.6, 2413.5, 2544.1, 2803.8", \
          "2322.4, 2376.8, 2459.0, 2590.8, 2848.1", \
          "2499.1, 2553.6, 2635.9, 2768.7, 3027.1", \
          "3173.6, 3228.2, 3310.7, 3444.2, 3702.7", \
          "5648.4, 5703.1, 5785.6, 5919.4, 6178.6" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "172.26, 189.81, 232.49, 343.94, 652.21", \
          "172.25, 189.86, 232.44, 344.18, 652.34", \
          "172.24, 189.76, 232.46, 344.25, 652.35", \
          "172.10, 189.73, 232.31, 344.53, 652.56", \
          "173.41, 191.08, 234.23, 346.20, 652.89" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "4.6794, 4.6882, 4.7036, 4.7180, 4.7305", \
          "4.6749, 4.6812, 4.6970, 4.7099, 4.7214", \
          "4.6650, 4.6724, 4.6871, 4.7011, 4.7210", \
          "5.0183, 5.0285, 5.0386, 4.6870, 4.6993", \
          "4.6368, 4.6470, 4.6599, 4.6768, 4.6942" );
        }
        fall_power (dsm_energy) {
          values ( \
          "3.3099, 3.3583, 3.3726, 3.3843, 3.3927", \
          "3.3081, 3.3506, 3.3659, 3.3761, 3.3805", \
          "3.3120, 3.3410, 3.3558, 3.3677, 3.3814", \
          "3.3122, 3.3265, 3.3414, 3.3542, 3.3612", \
          "3.3067, 3.3190, 3.3326, 3.3473, 3.3569" );
        }
      }
      timing () {
        related_pin  : "CI";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "1542.6, 1657.4, 1925.9, 2605.3, 4368.2", \
          "1587.5, 1702.4, 1971.2, 2651.5, 4412.1", \
          "1764.2, 1879.0, 2147.7, 2829.1, 4590.9", \
          "2449.1, 2563.9, 2832.7, 3514.4, 5276.4", \
          "4944.9, 5060.2, 5329.0, 6011.1, 7774.4" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "229.74, 342.91, 672.10, 1564.8, 3899.8", \
          "229.74, 342.93, 672.09, 1564.8, 3899.7", \
          "229.70, 342.91, 672.09, 1564.8, 3899.8", \
          "229.50, 342.79, 671.85, 1564.7, 3899.8", \
          "234.08, 345.48, 672.83, 1564.8, 3899.7" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "1384.0, 1438.3, 1520.3, 1651.3, 1910.2", \
          "1428.6, 1483.0, 1565.3, 1697.2, 1954.2", \
          "1604.6, 1659.1, 1741.4, 1874.3, 2132.4", \
          "2280.2, 2334.8, 2417.3, 2550.8, 2809.2", \
          "4774.0, 4832.5, 4918.3, 5053.8, 5314.2" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "172.99, 190.56, 232.89, 344.14, 652.41", \
          "173.00, 190.55, 232.85, 344.09, 652.46", \
          "172.98, 190.58, 232.81, 344.14, 652.48", \
          "172.89, 190.60, 232.77, 345.09, 652.14", \
          "190.75, 205.38, 242.94, 348.97, 654.13" );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (dsm_energy) {
          values ( \
          "3.6597, 3.6715, 3.6852, 3.7003, 3.7164", \
          "3.6516, 3.6634, 3.6775, 3.6914, 3.7025", \
          "3.6386, 3.6500, 3.6640, 3.6790, 3.6948", \
          "3.6105, 3.6222, 3.6362, 3.6512, 3.6660", \
          "3.5706, 3.5808, 3.5935, 3.6078, 3.6241" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.3605, 2.3699, 2.3828, 2.4003, 2.4109", \
          "2.3513, 2.3605, 2.3741, 2.3898, 2.4043", \
          "2.3381, 2.3473, 2.3603, 2.3773, 2.3889", \
          "2.3204, 2.3293, 2.3419, 2.3564, 2.3694", \
          "2.3107, 2.3180, 2.3253, 2.3374, 2.3494" );
        }
      }
    }
    pin (CO) {
      direction          : output;
      function           : "(A&B)|(A&CI)|(B&CI)";
      max_capacitance    : 119.83;
      max_transition     : 5820.1;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "1903.8, 2017.7, 2286.8, 2965.2, 4728.6", \
          "1961.4, 2075.5, 2344.9, 3026.0, 4786.3", \
          "2162.8, 2276.7, 2546.6, 3229.1, 4990.9", \
          "2866.6, 2980.6, 3250.4, 3933.4, 5697.4", \
          "5418.3, 5528.8, 5793.5, 6473.5, 8236.0" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "222.66, 338.50, 670.89, 1564.5, 3899.5", \
          "222.65, 338.50, 670.88, 1564.5, 3899.5", \
          "222.60, 338.49, 670.89, 1564.5, 3899.5", \
          "222.71, 338.68, 670.90, 1564.5, 3899.5", \
          "225.47, 338.28, 667.89, 1563.1, 3899.3" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "1883.2, 1942.7, 2029.5, 2165.7, 2427.5", \
          "1924.4, 1983.2, 2070.2, 2206.9, 2466.5", \
          "2085.5, 2144.2, 2231.2, 2368.5, 2629.6", \
          "2699.2, 2757.9, 2845.0, 2982.9, 3244.2", \
          "4999.6, 5059.1, 5146.1, 5284.2, 5546.2" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "182.09, 198.87, 239.88, 349.00, 653.73", \
          "182.09, 198.86, 239.84, 348.82, 653.58", \
          "182.15, 198.80, 239.74, 349.09, 653.67", \
          "182.07, 198.70, 239.59, 349.34, 653.96", \
          "185.03, 201.04, 242.65, 350.80, 654.62" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "4.0826, 4.1026, 4.1133, 4.1301, 4.1149", \
          "4.0939, 4.1115, 4.1244, 4.1400, 4.1242", \
          "4.0881, 4.1033, 4.1151, 4.1256, 4.1409", \
          "4.0829, 4.0949, 4.1085, 4.1231, 4.1315", \
          "3.8082, 3.8011, 3.7978, 3.8009, 3.8102" );
        }
        fall_power (dsm_energy) {
          values ( \
          "4.6801, 4.6935, 4.7088, 4.7218, 4.7251", \
          "4.6717, 4.6811, 4.6968, 4.7069, 4.7172", \
          "4.6546, 4.6634, 4.6783, 4.6910, 4.6988", \
          "4.6208, 4.6379, 4.6535, 4.6661, 4.6693", \
          "4.5978, 4.6076, 4.6239, 4.6367, 4.6524" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "2135.8, 2249.7, 2518.9, 3199.0, 4964.3", \
          "2189.9, 2303.9, 2573.5, 3256.2, 5018.4", \
          "2391.9, 2505.9, 2775.9, 3458.3, 5220.5", \
          "3074.9, 3188.9, 3458.6, 4141.7, 5905.9", \
          "5020.8, 5132.8, 5399.9, 6081.2, 7844.7" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "222.61, 338.45, 670.84, 1564.5, 3899.5", \
          "222.61, 338.44, 670.84, 1564.5, 3899.5", \
          "222.56, 338.45, 670.85, 1564.5, 3899.5", \
          "222.65, 338.63, 670.88, 1564.5, 3899.5", \
          "218.75, 333.80, 666.48, 1562.7, 3899.5" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "2394.6, 2453.8, 2541.3, 2676.5, 2938.4", \
          "2440.9, 2499.3, 2586.9, 2723.0, 2982.8", \
          "2617.9, 2676.6, 2763.8, 2900.9, 3161.8", \
          "3293.0, 3351.5, 3438.7, 3576.3, 3837.5", \
          "5767.8, 5826.8, 5914.1, 6052.1, 6313.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "182.11, 198.53, 239.79, 348.99, 653.52", \
          "182.23, 198.57, 239.87, 348.88, 653.55", \
          "182.44, 198.71, 239.73, 348.98, 653.66", \
          "183.31, 198.73, 239.55, 349.21, 654.00", \
          "183.16, 200.70, 241.86, 350.71, 654.56" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "4.4124, 4.4727, 4.4856, 4.5032, 4.5086", \
          "4.4102, 4.4656, 4.4779, 4.4983, 4.5038", \
          "4.3977, 4.4399, 4.4531, 4.4680, 4.4779", \
          "4.3976, 4.4128, 4.4263, 4.4418, 4.4492", \
          "4.5165, 4.5281, 4.5395, 4.5516, 4.5643" );
        }
        fall_power (dsm_energy) {
          values ( \
          "4.6767, 4.6929, 4.7036, 4.7162, 4.7244", \
          "4.6725, 4.6842, 4.6970, 4.7081, 4.7139", \
          "4.6633, 4.6758, 4.6871, 4.6993, 4.7134", \
          "4.6516, 4.6463, 4.6723, 4.6849, 4.6925", \
          "4.6332, 4.6448, 4.6599, 4.6752, 4.6851" );
        }
      }
      timing () {
        related_pin  : "CI";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "795.16, 909.83, 1183.2, 1867.8, 3629.1", \
          "848.35, 963.20, 1236.9, 1924.2, 3682.4", \
          "1041.7, 1156.5, 1430.3, 2118.7, 3880.2", \
          "1758.3, 1872.6, 2146.1, 2834.8, 4598.1", \
          "4123.1, 4248.7, 4524.8, 5208.0, 6969.5" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "222.01, 340.82, 679.38, 1570.8, 3899.7", \
          "221.99, 340.82, 679.46, 1570.8, 3899.7", \
          "222.05, 340.89, 679.67, 1571.1, 3899.9", \
          "222.79, 341.61, 680.12, 1571.5, 3899.9", \
          "274.52, 376.09, 689.47, 1569.3, 3899.6" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "1514.4, 1578.0, 1667.9, 1805.4, 2067.1", \
          "1560.4, 1622.8, 1713.0, 1851.6, 2111.0", \
          "1737.0, 1799.1, 1889.4, 2028.8, 2289.5", \
          "2411.7, 2474.2, 2565.0, 2704.8, 2965.9", \
          "4925.3, 4989.2, 5080.8, 5221.4, 5484.1" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "196.35, 210.52, 247.84, 353.27, 654.07", \
          "196.49, 210.47, 247.82, 353.26, 653.90", \
          "196.16, 210.53, 247.92, 353.15, 653.95", \
          "197.20, 211.54, 248.83, 353.74, 653.84", \
          "209.53, 219.12, 253.45, 355.64, 654.74" );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (dsm_energy) {
          values ( \
          "3.1554, 3.1706, 3.1829, 3.2009, 3.2014", \
          "3.1528, 3.1660, 3.2491, 3.1972, 3.1875", \
          "3.1297, 3.1420, 3.1550, 3.2337, 3.2489", \
          "3.1542, 3.1627, 3.1734, 3.1867, 3.2035", \
          "3.1202, 3.1244, 3.1309, 3.1427, 3.1575" );
        }
        fall_power (dsm_energy) {
          values ( \
          "3.6645, 3.6733, 3.6851, 3.6998, 3.7117", \
          "3.6600, 3.6651, 3.6775, 3.6909, 3.6994", \
          "3.6152, 3.6520, 3.6640, 3.6782, 3.6915", \
          "3.6152, 3.6252, 3.6362, 3.6482, 3.6605", \
          "3.5807, 3.5860, 3.5935, 3.6018, 3.6130" );
        }
      }
    }
  }

}
