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
 *                 at least the heaviest net, 49.279 fF
 *   heaviest net  9 x the largest dsm_xnor2_2 input, 1 x the largest input of the library,
 *                 and 1.5 x 5.0 fF of wire
 *   slews         geometric, the reference slew in the middle and the top at least
 *                 the slowest output slew at the largest load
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
  default_max_transition        : 3050.1;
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
    index_1 ("5.7590, 27.627, 132.53, 635.80, 3050.1");
    index_2 ("4.4486, 8.8973, 17.795, 35.589, 71.178");
  }

  power_lut_template (dsm_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.7590, 27.627, 132.53, 635.80, 3050.1");
    index_2 ("4.4486, 8.8973, 17.795, 35.589, 71.178");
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
      max_capacitance    : 71.178;
      max_transition     : 3050.1;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "63.733, 95.636, 158.83, 284.88, 536.45", \
          "75.496, 107.69, 171.28, 297.51, 549.17", \
          "136.48, 168.52, 232.14, 358.76, 611.14", \
          "381.35, 448.85, 530.98, 657.07, 909.14", \
          "853.93, 1111.0, 1451.2, 1860.4, 2316.9" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "65.097, 107.81, 193.25, 364.14, 705.93", \
          "65.096, 107.81, 193.25, 364.14, 705.93", \
          "65.728, 107.82, 193.25, 364.14, 705.93", \
          "193.41, 205.56, 240.19, 371.70, 705.92", \
          "744.60, 843.62, 941.17, 1019.7, 1091.8" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "10.303, 13.920, 21.094, 35.400, 63.477", \
          "25.691, 29.280, 36.407, 50.531, 78.590", \
          "90.509, 98.926, 109.02, 123.44, 151.92", \
          "296.49, 336.49, 384.31, 437.62, 494.58", \
          "839.45, 1004.6, 1213.4, 1455.2, 1718.7" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "8.1305, 13.419, 24.049, 45.297, 87.805", \
          "8.4174, 13.473, 24.054, 45.339, 87.781", \
          "25.910, 27.131, 31.209, 47.139, 87.849", \
          "127.29, 131.67, 135.66, 139.33, 144.81", \
          "543.49, 585.69, 622.97, 650.03, 667.71" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.92159, 0.92479, 0.93375, 0.93622, 0.93522", \
          "0.89116, 0.90397, 0.91531, 0.92418, 0.92612", \
          "0.85723, 0.86895, 0.88271, 0.89728, 0.90977", \
          "0.85387, 0.85590, 0.86104, 0.86881, 0.87870", \
          "1.0476, 1.0166, 0.98126, 0.94673, 0.91769" );
        }
        fall_power (dsm_energy) {
          values ( \
          "-0.089002, -0.087838, -0.084594, -0.083664, -0.081395", \
          "-0.10719, -0.098242, -0.091754, -0.087292, -0.084989", \
          "-0.14236, -0.12884, -0.11382, -0.10148, -0.093138", \
          "-0.14502, -0.14293, -0.13690, -0.12634, -0.11346", \
          "0.084799, 0.052437, 0.013989, -0.024592, -0.056273" );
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
    area : 17.5168;
    cell_leakage_power : 4.2693;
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
      value : 3.7385;
    }
    leakage_power () {
      when  : "!A&B";
      value : 3.7384;
    }
    leakage_power () {
      when  : "A&!B";
      value : 4.8005;
    }
    leakage_power () {
      when  : "A&B";
      value : 4.7999;
    }
    pin (A) {
      direction          : input;
      capacitance        : 4.1478;
      rise_capacitance   : 4.1507;
      fall_capacitance   : 4.1449;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 2.4137;
      rise_capacitance   : 2.4141;
      fall_capacitance   : 2.4134;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "!(A^B)";
      max_capacitance    : 71.178;
      max_transition     : 3050.1;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "149.43, 256.49, 476.97, 900.55, 1737.7", \
          "165.99, 268.89, 488.30, 911.26, 1747.2", \
          "231.03, 333.15, 544.16, 968.54, 1805.8", \
          "486.69, 592.95, 808.33, 1234.9, 2073.1", \
          "1216.7, 1470.2, 1901.7, 2384.0, 3096.3" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "202.63, 344.35, 649.63, 1246.8, 2440.0", \
          "202.70, 351.30, 649.62, 1246.8, 2440.0", \
          "202.16, 351.21, 649.45, 1246.8, 2440.0", \
          "201.24, 351.18, 647.45, 1246.8, 2440.0", \
          "247.37, 1063.5, 1186.0, 1577.6, 2593.0" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "153.06, 183.07, 247.59, 384.00, 664.97", \
          "164.61, 194.75, 259.45, 395.89, 676.86", \
          "225.64, 256.01, 321.00, 457.72, 739.06", \
          "519.19, 550.33, 615.81, 752.90, 1034.1", \
          "1414.1, 1602.7, 1845.7, 2140.7, 2484.3" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "87.322, 129.07, 229.70, 438.29, 856.28", \
          "86.958, 128.94, 229.69, 438.29, 856.29", \
          "85.933, 128.61, 229.65, 438.29, 856.29", \
          "92.814, 131.73, 230.30, 438.28, 856.28", \
          "671.24, 777.00, 922.29, 1050.9, 1228.3" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.29287, 1.0728, 1.0618, 1.0780, 1.0860", \
          "0.29858, 0.29061, 1.0423, 1.0582, 1.0709", \
          "0.28216, 0.27688, 1.0224, 1.0381, 1.0421", \
          "0.28525, 0.27896, 1.0200, 1.0348, 1.0468", \
          "0.44125, 1.1437, 1.1328, 1.1224, 0.94369" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.2987, 1.2763, 1.2546, 1.2331, 1.2143", \
          "1.2880, 1.2654, 1.2402, 1.2178, 1.1993", \
          "1.3042, 1.2798, 1.2498, 1.2198, 1.1953", \
          "1.3964, 1.3691, 1.3321, 1.2889, 1.2455", \
          "0.36767, 0.35695, 0.34687, 0.33958, 0.33568" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "284.69, 384.43, 586.61, 995.08, 1817.1", \
          "296.98, 396.79, 599.06, 1006.7, 1827.5", \
          "357.96, 457.91, 660.37, 1068.9, 1890.6", \
          "652.29, 750.92, 952.32, 1361.1, 2184.5", \
          "1739.8, 1952.7, 2263.3, 2715.5, 3550.8" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "273.23, 396.00, 659.71, 1247.2, 2440.0", \
          "273.26, 396.01, 659.69, 1247.2, 2440.0", \
          "273.48, 396.19, 659.79, 1247.2, 2440.0", \
          "318.60, 421.45, 668.46, 1247.4, 2440.0", \
          "1038.5, 1094.1, 1181.9, 1473.1, 2455.0" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "213.69, 249.22, 320.55, 463.77, 750.39", \
          "225.67, 261.24, 332.61, 475.71, 762.20", \
          "286.53, 322.10, 393.52, 536.81, 823.66", \
          "583.85, 619.04, 690.13, 833.31, 1120.2", \
          "1471.0, 1570.8, 1765.8, 2037.9, 2409.1" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "75.160, 125.50, 229.03, 437.84, 855.82", \
          "75.161, 125.50, 229.02, 437.84, 855.82", \
          "75.186, 125.51, 229.02, 437.83, 855.83", \
          "75.857, 125.78, 229.06, 437.83, 855.83", \
          "194.87, 743.61, 772.33, 803.85, 1046.1" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "1.3942, 1.3921, 1.3559, 1.3985, 1.4024", \
          "1.3852, 1.3851, 1.3493, 1.3897, 1.3960", \
          "1.3716, 1.3740, 1.3483, 1.3844, 1.3883", \
          "1.3541, 1.3583, 1.3549, 1.3797, 1.3882", \
          "1.4218, 1.4114, 1.3985, 1.3746, 1.4062" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.4808, 1.4846, 1.4899, 1.4906, 1.4898", \
          "1.4686, 1.4739, 1.4771, 1.4784, 1.4783", \
          "1.4479, 1.4541, 1.4587, 1.4604, 1.4603", \
          "1.4208, 1.4287, 1.4369, 1.4440, 1.4482", \
          "1.4978, 0.93689, 0.92696, 0.91880, 0.91167" );
        }
      }
    }
  }

  cell (dsm_and2_2) {
    area : 22.5216;
    cell_leakage_power : 5.0847;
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
      value : 2.9727;
    }
    leakage_power () {
      when  : "!A&B";
      value : 5.0483;
    }
    leakage_power () {
      when  : "A&!B";
      value : 7.4035;
    }
    leakage_power () {
      when  : "A&B";
      value : 4.9144;
    }
    pin (A) {
      direction          : input;
      capacitance        : 4.4005;
      rise_capacitance   : 4.4007;
      fall_capacitance   : 4.4002;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 2.6478;
      rise_capacitance   : 2.6457;
      fall_capacitance   : 2.6499;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "A&B";
      max_capacitance    : 71.178;
      max_transition     : 3050.1;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "110.88, 163.13, 269.70, 486.06, 921.28", \
          "126.34, 178.82, 285.74, 502.01, 937.10", \
          "197.75, 249.84, 356.26, 572.15, 1007.0", \
          "471.80, 528.73, 643.24, 866.97, 1303.7", \
          "1250.4, 1315.8, 1440.0, 1689.2, 2188.5" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "136.79, 221.20, 390.06, 727.52, 1402.3", \
          "136.77, 221.17, 390.05, 727.52, 1402.3", \
          "137.00, 221.34, 390.09, 727.52, 1402.3", \
          "138.48, 222.96, 391.44, 727.52, 1402.3", \
          "188.06, 252.41, 406.63, 740.95, 1420.3" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "172.50, 195.07, 241.61, 338.18, 535.86", \
          "183.98, 206.66, 253.35, 349.92, 547.55", \
          "244.84, 267.64, 314.57, 411.46, 609.47", \
          "542.53, 565.65, 612.95, 710.21, 908.58", \
          "1373.5, 1412.1, 1472.2, 1578.8, 1788.4" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "81.654, 115.32, 189.20, 342.18, 649.51", \
          "81.547, 115.26, 189.18, 342.18, 649.50", \
          "81.332, 115.10, 189.12, 342.17, 649.50", \
          "85.099, 116.87, 189.51, 342.17, 649.48", \
          "194.00, 206.56, 253.57, 382.64, 676.91" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.70702, 0.68210, 0.67307, 0.66138, 0.62825", \
          "0.70865, 0.69969, 0.68674, 0.66320, 0.63552", \
          "0.68791, 0.68309, 0.67471, 0.66357, 0.64119", \
          "0.68176, 0.67607, 0.66889, 0.65895, 0.64467", \
          "0.82577, 0.81649, 0.80504, 0.79214, 0.77880" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.6641, 1.6400, 1.6137, 1.5874, 1.5640", \
          "1.6541, 1.6305, 1.6013, 1.5735, 1.5498", \
          "1.6667, 1.6449, 1.6159, 1.5829, 1.5519", \
          "1.7607, 1.7386, 1.7067, 1.6661, 1.6215", \
          "2.0441, 2.0193, 1.9826, 1.9332, 1.8729" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "126.55, 182.92, 294.23, 514.87, 953.34", \
          "141.76, 198.18, 309.59, 530.20, 969.08", \
          "212.94, 269.45, 381.04, 601.94, 1041.0", \
          "493.88, 550.45, 662.39, 883.84, 1323.4", \
          "1355.8, 1420.1, 1530.4, 1749.8, 2191.5" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "135.26, 220.21, 389.62, 727.50, 1402.3", \
          "135.26, 220.21, 389.62, 727.51, 1402.3", \
          "135.26, 220.20, 389.62, 727.51, 1402.3", \
          "135.96, 220.44, 389.61, 727.51, 1402.3", \
          "218.90, 274.83, 414.78, 734.46, 1403.7" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "236.09, 254.28, 287.36, 351.75, 479.66", \
          "247.77, 265.98, 299.14, 363.39, 491.20", \
          "308.03, 326.25, 359.45, 423.87, 552.04", \
          "606.63, 624.87, 658.14, 722.69, 850.91", \
          "1601.6, 1640.2, 1693.1, 1769.9, 1902.0" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "47.494, 66.939, 108.54, 196.10, 374.57", \
          "47.476, 66.940, 108.53, 196.10, 374.57", \
          "47.537, 66.955, 108.55, 196.10, 374.57", \
          "47.940, 67.225, 108.64, 196.11, 374.59", \
          "118.57, 133.81, 162.36, 228.79, 389.06" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "1.3690, 1.3632, 1.3692, 1.3632, 1.3612", \
          "1.3569, 1.3583, 1.3582, 1.3608, 1.3537", \
          "1.3151, 1.3187, 1.3220, 1.3240, 1.3201", \
          "1.2782, 1.2827, 1.2878, 1.2928, 1.2933", \
          "1.3791, 1.3785, 1.3743, 1.3745, 1.3773" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.7343, 1.7397, 1.7461, 1.7485, 1.7479", \
          "1.7188, 1.7254, 1.7307, 1.7337, 1.7349", \
          "1.6935, 1.6999, 1.7058, 1.7095, 1.7105", \
          "1.6628, 1.6673, 1.6737, 1.6786, 1.6865", \
          "1.7493, 1.7503, 1.7527, 1.7564, 1.7618" );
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

}
