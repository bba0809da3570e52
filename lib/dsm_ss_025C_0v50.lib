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
  default_max_transition        : 5073.0;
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
    index_1 ("32.142, 113.93, 403.80, 1431.2, 5073.0");
    index_2 ("2.5431, 6.7270, 17.795, 47.071, 124.51");
  }

  power_lut_template (dsm_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("32.142, 113.93, 403.80, 1431.2, 5073.0");
    index_2 ("2.5431, 6.7270, 17.795, 47.071, 124.51");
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
      max_capacitance    : 124.51;
      max_transition     : 5073.0;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "176.89, 279.07, 544.81, 1243.1, 3093.2", \
          "222.62, 325.47, 592.91, 1294.0, 3143.0", \
          "395.22, 497.55, 765.18, 1468.0, 3320.0", \
          "939.15, 1109.4, 1386.9, 2088.8, 3942.3", \
          "2020.3, 2554.3, 3333.9, 4303.0, 6154.3" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "157.94, 290.67, 641.86, 1570.9, 4028.5", \
          "157.95, 290.67, 641.87, 1570.9, 4028.5", \
          "160.79, 290.69, 641.87, 1570.9, 4028.5", \
          "382.13, 425.92, 667.12, 1570.9, 4028.5", \
          "1218.9, 1366.1, 1524.2, 1885.8, 4028.6" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "42.007, 55.019, 89.218, 178.48, 419.79", \
          "99.071, 112.46, 147.12, 238.41, 478.20", \
          "278.27, 307.90, 349.55, 441.38, 682.93", \
          "738.09, 844.78, 988.00, 1154.7, 1401.5", \
          "1785.2, 2148.0, 2646.9, 3232.2, 3863.3" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "22.806, 41.666, 92.035, 225.11, 577.05", \
          "24.949, 42.003, 92.052, 225.02, 576.82", \
          "72.481, 77.144, 103.71, 225.13, 576.90", \
          "268.65, 279.92, 291.61, 318.74, 584.00", \
          "935.46, 989.33, 1033.9, 1063.5, 1086.1" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.90595, 0.91582, 0.92192, 0.93105, 0.93093", \
          "0.88069, 0.89551, 0.91119, 0.92207, 0.91919", \
          "0.85542, 0.86916, 0.88702, 0.90530, 0.91383", \
          "0.84210, 0.85026, 0.86382, 0.88045, 0.89747", \
          "0.87320, 0.86737, 0.86475, 0.86770, 0.87768" );
        }
        fall_power (dsm_energy) {
          values ( \
          "-0.085524, -0.080100, -0.076030, -0.073676, -0.071494", \
          "-0.10387, -0.091633, -0.081805, -0.076213, -0.074045", \
          "-0.13091, -0.11624, -0.098038, -0.084615, -0.077655", \
          "-0.14553, -0.13686, -0.12190, -0.10323, -0.087745", \
          "-0.10264, -0.11073, -0.11644, -0.11402, -0.10243" );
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
      max_capacitance    : 124.51;
      max_transition     : 5073.0;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "309.64, 377.75, 566.42, 1163.1, 2564.6", \
          "369.54, 439.00, 623.78, 1205.2, 2608.1", \
          "532.45, 600.85, 786.16, 1358.0, 2769.9", \
          "1134.2, 1194.6, 1366.6, 1914.9, 3344.9", \
          "2736.5, 2803.9, 2984.0, 3851.2, 5216.2" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "374.25, 490.82, 690.88, 1509.4, 3626.9", \
          "376.33, 493.55, 798.16, 1509.1, 3626.6", \
          "346.99, 464.87, 774.05, 1507.9, 3624.8", \
          "341.23, 446.80, 739.57, 1502.8, 3618.6", \
          "485.00, 558.89, 798.34, 1982.6, 3653.6" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "539.95, 557.93, 594.54, 672.41, 893.93", \
          "585.25, 603.51, 640.77, 720.79, 940.86", \
          "757.72, 775.86, 813.16, 894.00, 1116.7", \
          "1381.4, 1399.7, 1437.5, 1519.0, 1743.5", \
          "3228.5, 3268.2, 3340.4, 3456.4, 3686.4" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "259.24, 247.63, 241.76, 307.85, 611.46", \
          "257.24, 245.13, 239.69, 307.05, 611.34", \
          "255.52, 242.76, 237.23, 305.57, 610.77", \
          "251.27, 236.69, 232.36, 303.54, 611.25", \
          "484.08, 462.14, 429.77, 433.90, 659.08" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.4378, 2.3860, 3.8441, 3.8649, 3.8638", \
          "2.5842, 2.5528, 2.4814, 3.8124, 3.8182", \
          "2.7851, 2.7551, 2.6901, 3.7251, 3.7631", \
          "3.0455, 3.0151, 2.9466, 3.6448, 3.6847", \
          "3.4583, 3.4257, 3.3535, 3.6593, 3.6697" );
        }
        fall_power (dsm_energy) {
          values ( \
          "4.5113, 4.4582, 4.3508, 4.1890, 4.0062", \
          "4.6025, 4.5469, 4.4305, 4.2431, 4.0225", \
          "4.7284, 4.6810, 4.5780, 4.3935, 4.1468", \
          "5.0264, 4.9822, 4.8858, 4.7048, 4.4379", \
          "5.4897, 5.4465, 5.3514, 5.1704, 4.8874" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "700.06, 777.03, 966.07, 1461.3, 2793.2", \
          "746.60, 824.01, 1014.0, 1511.6, 2842.2", \
          "918.27, 995.79, 1186.2, 1685.2, 3018.5", \
          "1537.6, 1615.3, 1805.8, 2304.9, 3639.9", \
          "3499.6, 3649.4, 3928.4, 4474.0, 5823.5" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "657.99, 760.23, 1034.0, 1771.9, 3763.6", \
          "657.99, 760.22, 1034.1, 1771.9, 3763.6", \
          "657.88, 760.16, 1034.0, 1771.8, 3763.6", \
          "708.52, 796.16, 1047.2, 1773.2, 3763.6", \
          "1641.7, 1684.4, 1793.8, 2225.2, 3872.8" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "576.02, 591.92, 630.51, 725.21, 977.55", \
          "621.73, 637.80, 676.88, 773.42, 1024.0", \
          "793.52, 809.61, 848.85, 945.96, 1198.2", \
          "1415.9, 1432.1, 1471.5, 1568.6, 1822.2", \
          "3267.9, 3293.6, 3349.7, 3463.0, 3761.6" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "76.984, 92.302, 135.28, 255.90, 589.76", \
          "77.056, 92.227, 135.28, 255.85, 589.79", \
          "77.316, 92.330, 135.40, 255.93, 589.83", \
          "77.978, 93.224, 136.01, 256.02, 589.57", \
          "211.67, 195.02, 209.15, 303.24, 1059.0" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "6.2981, 6.2953, 6.2898, 6.2917, 6.2746", \
          "6.2592, 6.2619, 6.2658, 6.2694, 6.2507", \
          "6.2035, 6.2080, 6.2178, 6.2305, 6.2279", \
          "6.1424, 6.1500, 6.1642, 6.1786, 6.1929", \
          "6.1282, 6.1300, 6.1323, 6.1412, 6.1515" );
        }
        fall_power (dsm_energy) {
          values ( \
          "5.6459, 5.6511, 5.6544, 5.6682, 5.6364", \
          "5.5969, 5.6045, 5.6126, 5.6125, 5.5954", \
          "5.5325, 5.5406, 5.5512, 5.5665, 5.5458", \
          "5.4499, 5.4588, 5.4743, 5.4984, 5.5491", \
          "5.4478, 5.4574, 5.4700, 5.4924, 3.8739" );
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
      max_capacitance    : 124.51;
      max_transition     : 5073.0;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "292.36, 361.62, 547.10, 1040.6, 2358.4", \
          "349.44, 418.86, 604.99, 1101.5, 2418.9", \
          "551.07, 620.29, 806.22, 1303.2, 2622.3", \
          "1223.5, 1293.5, 1480.6, 1978.5, 3297.7", \
          "3010.5, 3087.9, 3282.6, 3796.2, 5155.3" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "195.96, 293.74, 552.77, 1237.7, 3049.5", \
          "195.97, 293.75, 552.77, 1237.7, 3049.5", \
          "196.08, 293.81, 552.75, 1237.7, 3049.5", \
          "196.77, 294.10, 552.77, 1237.8, 3049.5", \
          "246.78, 328.31, 567.87, 1243.3, 3051.9" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "705.32, 732.92, 786.91, 899.96, 1188.9", \
          "751.79, 779.58, 833.94, 948.80, 1236.1", \
          "923.84, 951.38, 1006.0, 1121.4, 1410.6", \
          "1546.0, 1574.0, 1629.1, 1745.6, 2034.5", \
          "3573.9, 3618.9, 3697.6, 3832.6, 4127.7" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "182.54, 192.23, 228.20, 361.01, 772.30", \
          "182.51, 192.12, 228.23, 361.02, 772.29", \
          "182.36, 191.92, 228.32, 360.74, 772.24", \
          "181.40, 191.07, 227.47, 360.60, 772.05", \
          "315.62, 315.18, 327.54, 420.50, 793.21" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.8310, 1.8259, 1.8164, 1.8002, 1.7588", \
          "1.8233, 1.8217, 1.8187, 1.8178, 1.7908", \
          "1.8055, 1.8050, 1.8036, 1.7892, 1.8103", \
          "1.7864, 1.7854, 1.7852, 1.7878, 1.7601", \
          "1.7929, 1.7909, 1.7901, 1.7876, 1.7814" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5442, 2.5246, 2.4849, 2.4295, 2.3813", \
          "2.5332, 2.5150, 2.4775, 2.4232, 2.3723", \
          "2.5289, 2.5113, 2.4773, 2.4270, 2.3768", \
          "2.5937, 2.5788, 2.5484, 2.4983, 2.4330", \
          "2.7559, 2.7386, 2.7033, 2.6459, 2.5671" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "298.49, 371.25, 564.07, 1066.9, 2393.0", \
          "355.26, 428.10, 621.42, 1126.8, 2453.8", \
          "554.97, 627.72, 821.20, 1327.9, 2657.3", \
          "1226.5, 1298.3, 1491.0, 1997.8, 3327.9", \
          "3062.3, 3141.0, 3329.0, 3825.2, 5150.5" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "192.17, 290.62, 550.88, 1237.7, 3049.5", \
          "192.18, 290.62, 550.88, 1237.7, 3049.5", \
          "192.17, 290.61, 550.85, 1237.7, 3049.5", \
          "192.84, 290.57, 550.66, 1237.7, 3049.6", \
          "296.34, 362.63, 579.46, 1242.9, 3050.1" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "876.15, 914.48, 981.12, 1102.1, 1382.4", \
          "922.30, 960.81, 1027.9, 1150.7, 1429.2", \
          "1093.0, 1131.6, 1198.7, 1322.0, 1602.3", \
          "1713.3, 1751.9, 1819.1, 1942.1, 2223.1", \
          "3830.6, 3884.2, 3970.8, 4108.1, 4392.1" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "178.56, 188.73, 218.78, 337.05, 711.45", \
          "178.59, 188.74, 218.74, 337.01, 711.42", \
          "178.66, 188.81, 218.90, 337.10, 711.56", \
          "179.09, 189.38, 219.52, 337.48, 711.53", \
          "274.86, 272.05, 279.40, 369.81, 719.56" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.2436, 2.2520, 2.2624, 2.2704, 2.2981", \
          "2.2348, 2.2434, 2.2550, 2.2626, 2.2849", \
          "2.1976, 2.2070, 2.2195, 2.2416, 2.2344", \
          "2.1477, 2.1565, 2.1710, 2.1882, 2.2147", \
          "2.1321, 2.1364, 2.1466, 2.1655, 2.1817" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2751, 2.2879, 2.3096, 2.3350, 2.3494", \
          "2.2641, 2.2774, 2.3000, 2.3239, 2.3313", \
          "2.2469, 2.2601, 2.2816, 2.3060, 2.3237", \
          "2.2257, 2.2358, 2.2520, 2.2733, 2.2959", \
          "2.2087, 2.2141, 2.2246, 2.2410, 2.2639" );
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
      max_capacitance    : 124.51;
      max_transition     : 5073.0;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "273.70, 326.70, 462.10, 812.05, 1737.2", \
          "330.59, 383.66, 519.23, 871.35, 1795.5", \
          "530.64, 583.30, 718.53, 1071.2, 1998.6", \
          "1223.0, 1274.9, 1409.7, 1762.4, 2691.3", \
          "3170.2, 3235.3, 3374.5, 3721.8, 4640.6" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "124.14, 190.41, 365.80, 830.22, 2059.0", \
          "124.14, 190.42, 365.80, 830.20, 2059.0", \
          "124.16, 190.44, 365.81, 830.21, 2059.0", \
          "125.76, 190.86, 365.86, 830.24, 2059.0", \
          "233.77, 271.81, 408.93, 845.38, 2061.5" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "421.17, 440.18, 472.52, 528.66, 655.37", \
          "469.47, 488.61, 521.31, 579.20, 704.36", \
          "642.55, 661.62, 694.47, 752.83, 879.65", \
          "1260.8, 1280.4, 1314.0, 1372.8, 1500.9", \
          "2842.5, 2903.0, 2993.7, 3110.4, 3274.1" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "90.264, 97.900, 117.00, 172.72, 338.56", \
          "90.319, 97.972, 117.14, 172.85, 338.56", \
          "90.457, 98.326, 117.39, 172.88, 338.37", \
          "94.674, 101.38, 119.02, 173.52, 338.87", \
          "316.37, 317.02, 318.86, 337.52, 443.92" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.6917, 1.7189, 1.7524, 1.7852, 1.8041", \
          "1.6812, 1.7078, 1.7384, 1.7707, 1.8143", \
          "1.6401, 1.6621, 1.6882, 1.7168, 1.7577", \
          "1.5782, 1.5989, 1.6245, 1.6544, 1.6647", \
          "1.5643, 1.5817, 1.6013, 1.6288, 1.6596" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5521, 2.5786, 2.6118, 2.6415, 2.6492", \
          "2.5413, 2.5681, 2.6027, 2.6305, 2.6299", \
          "2.5185, 2.5411, 2.5706, 2.5988, 2.6139", \
          "2.4724, 2.4907, 2.5176, 2.5481, 2.5721", \
          "2.4865, 2.4941, 2.5100, 2.5347, 2.5652" );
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
      max_capacitance    : 124.51;
      max_transition     : 5073.0;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "992.00, 1099.4, 1366.9, 2067.1, 3919.9", \
          "1037.7, 1145.3, 1413.3, 2115.1, 3966.2", \
          "1210.6, 1318.2, 1586.2, 2288.7, 4141.5", \
          "1836.6, 1944.3, 2212.7, 2915.4, 4767.9", \
          "4008.8, 4128.5, 4395.0, 5093.7, 6945.9" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "213.06, 331.82, 673.38, 1600.5, 4057.9", \
          "213.07, 331.83, 673.37, 1600.5, 4057.9", \
          "213.08, 331.82, 673.38, 1600.5, 4057.9", \
          "213.18, 331.96, 673.37, 1600.5, 4057.9", \
          "295.77, 375.46, 682.17, 1601.1, 4058.4" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "860.40, 911.96, 990.50, 1116.8, 1380.9", \
          "918.99, 970.82, 1050.3, 1180.2, 1443.7", \
          "1113.8, 1165.6, 1245.3, 1376.1, 1641.7", \
          "1707.0, 1759.0, 1838.8, 1970.5, 2237.5", \
          "3341.0, 3426.8, 3541.3, 3697.9, 3976.3" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "176.06, 192.79, 234.14, 348.26, 676.97", \
          "176.07, 192.79, 234.08, 348.16, 676.73", \
          "176.04, 192.82, 234.12, 348.22, 676.83", \
          "175.94, 192.64, 234.16, 348.89, 676.71", \
          "311.69, 314.64, 329.69, 410.77, 705.39" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.0945, 2.1032, 2.1122, 2.1260, 2.1377", \
          "2.0893, 2.0986, 2.1090, 2.1220, 2.1289", \
          "2.1021, 2.1117, 2.1221, 2.1354, 2.1482", \
          "2.1556, 2.1656, 2.1771, 2.1890, 2.1974", \
          "1.1369, 1.1427, 1.1561, 1.1717, 1.1869" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.2481, 1.2597, 1.2732, 1.2800, 1.2878", \
          "1.2488, 1.2621, 1.2799, 1.2907, 1.2976", \
          "1.2345, 1.2491, 1.2667, 1.2786, 1.2833", \
          "1.2228, 1.2364, 1.2525, 1.2654, 1.2738", \
          "1.8886, 1.8950, 1.9057, 1.9199, 1.9347" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "1248.7, 1357.1, 1626.2, 2327.9, 4182.0", \
          "1295.3, 1403.8, 1673.3, 2376.8, 4229.0", \
          "1467.4, 1575.9, 1845.3, 2549.5, 4403.8", \
          "2088.5, 2196.9, 2466.7, 3171.2, 5025.9", \
          "4038.1, 4146.7, 4416.2, 5120.3, 6976.3" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "213.58, 332.31, 673.86, 1601.0, 4058.4", \
          "213.60, 332.29, 673.87, 1601.0, 4058.4", \
          "213.66, 332.30, 673.88, 1601.0, 4058.4", \
          "213.79, 332.43, 673.89, 1601.0, 4058.4", \
          "215.65, 333.38, 674.09, 1601.0, 4058.4" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "1285.9, 1336.5, 1415.2, 1545.0, 1811.7", \
          "1333.0, 1383.7, 1462.9, 1594.2, 1859.4", \
          "1505.2, 1555.9, 1635.1, 1767.3, 2034.0", \
          "2118.8, 2169.6, 2249.1, 2381.6, 2648.8", \
          "4241.2, 4293.6, 4374.6, 4508.3, 4776.8" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "172.07, 189.39, 231.68, 347.04, 674.98", \
          "172.03, 189.42, 231.68, 347.08, 674.94", \
          "172.04, 189.38, 231.69, 347.45, 675.01", \
          "172.27, 189.50, 231.90, 347.91, 674.88", \
          "183.57, 197.51, 236.84, 349.94, 675.40" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.4387, 2.4525, 2.4708, 2.4951, 2.5181", \
          "2.4293, 2.4435, 2.4623, 2.4845, 2.5071", \
          "2.4133, 2.4276, 2.4462, 2.4695, 2.4910", \
          "2.3852, 2.3993, 2.4187, 2.4429, 2.4614", \
          "2.3659, 2.3774, 2.3939, 2.4152, 2.4385" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2817, 2.2857, 2.2939, 2.3089, 2.3202", \
          "2.2738, 2.2780, 2.2872, 2.3019, 2.3075", \
          "2.2635, 2.2680, 2.2768, 2.2905, 2.3056", \
          "2.2468, 2.2509, 2.2584, 2.2719, 2.2893", \
          "2.2366, 2.2382, 2.2417, 2.2507, 2.2667" );
        }
      }
    }
  }

}
