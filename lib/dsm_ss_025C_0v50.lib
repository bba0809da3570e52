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
 *                 1.2500 x 1.2 x 4028.5 ns = 6042.8 ns, the drive limit of the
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
  default_max_transition        : 6042.8;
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
    index_1 ("26.983, 104.38, 403.80, 1562.1, 6042.8");
    index_2 ("2.5431, 6.7270, 17.795, 47.071, 124.51");
  }

  power_lut_template (dsm_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("26.983, 104.38, 403.80, 1562.1, 6042.8");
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
      max_transition     : 6042.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "174.18, 276.17, 542.01, 1241.0, 3092.2", \
          "217.10, 319.96, 587.29, 1288.2, 3137.0", \
          "395.22, 497.55, 765.18, 1468.0, 3320.0", \
          "994.80, 1179.7, 1466.3, 2168.1, 4021.7", \
          "2217.8, 2836.0, 3746.7, 4885.1, 6745.4" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "157.94, 290.66, 641.86, 1570.9, 4028.5", \
          "157.95, 290.67, 641.86, 1570.9, 4028.5", \
          "160.79, 290.69, 641.87, 1570.9, 4028.5", \
          "415.75, 458.13, 680.70, 1570.9, 4028.5", \
          "1414.0, 1594.6, 1790.4, 2080.3, 4042.0" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "38.315, 51.298, 86.017, 175.67, 419.32", \
          "92.433, 105.77, 140.38, 231.50, 471.93", \
          "278.27, 307.90, 349.55, 441.38, 682.93", \
          "787.20, 903.60, 1060.0, 1242.0, 1492.8", \
          "1999.1, 2424.8, 3014.7, 3709.6, 4459.7" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "22.733, 41.715, 92.031, 225.04, 577.10", \
          "24.297, 41.856, 92.066, 225.05, 576.76", \
          "72.481, 77.144, 103.71, 225.13, 576.90", \
          "293.78, 305.97, 318.38, 340.26, 590.40", \
          "1099.6, 1170.4, 1228.4, 1265.4, 1291.0" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.90829, 0.91976, 0.92417, 0.93150, 0.93083", \
          "0.88227, 0.89760, 0.91304, 0.92097, 0.91135", \
          "0.85542, 0.86916, 0.88702, 0.90530, 0.91383", \
          "0.84181, 0.84958, 0.86256, 0.87890, 0.89582", \
          "0.88680, 0.87773, 0.87048, 0.86947, 0.87674" );
        }
        fall_power (dsm_energy) {
          values ( \
          "-0.084688, -0.077681, -0.075206, -0.073520, -0.071209", \
          "-0.10223, -0.090199, -0.080955, -0.076073, -0.074253", \
          "-0.13091, -0.11624, -0.098038, -0.084615, -0.077655", \
          "-0.14526, -0.13737, -0.12331, -0.10476, -0.088766", \
          "-0.086030, -0.097515, -0.10818, -0.11091, -0.10298" );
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
      max_transition     : 6042.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "304.01, 371.58, 564.52, 1161.6, 2563.7", \
          "363.43, 432.90, 617.39, 1200.3, 2602.5", \
          "532.45, 600.85, 786.16, 1358.0, 2769.9", \
          "1204.9, 1265.8, 1437.3, 1986.1, 3418.3", \
          "3084.3, 3155.0, 3337.3, 4307.5, 5695.9" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "372.72, 489.04, 691.00, 1509.4, 3626.9", \
          "376.81, 494.00, 798.43, 1509.1, 3626.7", \
          "346.99, 464.87, 774.05, 1507.9, 3624.8", \
          "343.70, 448.57, 740.24, 1501.7, 3617.6", \
          "531.43, 597.68, 823.93, 2219.9, 3738.9" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "537.18, 555.14, 591.96, 670.69, 893.26", \
          "579.75, 598.02, 635.29, 715.15, 934.97", \
          "757.72, 775.86, 813.16, 894.00, 1116.7", \
          "1461.0, 1479.4, 1517.1, 1599.1, 1823.5", \
          "3604.1, 3650.2, 3733.5, 3863.5, 4100.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "259.55, 247.91, 241.92, 307.68, 611.50", \
          "257.37, 245.31, 239.75, 307.16, 611.37", \
          "255.52, 242.76, 237.23, 305.57, 610.77", \
          "250.74, 237.30, 232.53, 303.79, 610.47", \
          "547.96, 525.46, 490.75, 484.06, 683.74" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.4139, 2.3777, 3.8514, 3.8684, 3.8649", \
          "2.5712, 2.5402, 2.4648, 3.8146, 3.8101", \
          "2.7851, 2.7551, 2.6901, 3.7251, 3.7631", \
          "3.0668, 3.0369, 2.9678, 3.6404, 3.6821", \
          "3.5437, 3.5111, 3.4377, 3.6817, 3.6826" );
        }
        fall_power (dsm_energy) {
          values ( \
          "4.5010, 4.4516, 4.3458, 4.1799, 4.0013", \
          "4.5953, 4.5400, 4.4236, 4.2348, 4.0126", \
          "4.7284, 4.6810, 4.5780, 4.3935, 4.1468", \
          "5.0529, 5.0088, 4.9123, 4.7341, 4.4638", \
          "5.5771, 5.5340, 5.4385, 5.2576, 4.9723" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "697.16, 774.06, 963.35, 1459.4, 2792.4", \
          "741.09, 818.49, 1008.4, 1505.9, 2836.2", \
          "918.27, 995.79, 1186.2, 1685.2, 3018.5", \
          "1616.2, 1694.1, 1884.6, 2383.8, 3719.1", \
          "3911.8, 4090.9, 4420.5, 5032.8, 6398.1" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "657.97, 760.21, 1034.0, 1771.9, 3763.7", \
          "657.99, 760.24, 1034.1, 1771.9, 3763.6", \
          "657.88, 760.16, 1034.0, 1771.8, 3763.6", \
          "727.81, 812.25, 1056.5, 1774.3, 3763.5", \
          "1905.1, 1952.9, 2066.7, 2437.3, 3978.8" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "573.26, 589.09, 627.96, 723.54, 976.96", \
          "616.26, 632.31, 671.35, 767.78, 1018.1", \
          "793.52, 809.61, 848.85, 945.96, 1198.2", \
          "1495.4, 1511.5, 1550.9, 1648.0, 1901.1", \
          "3645.0, 3674.5, 3737.6, 3859.7, 4311.6" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "77.068, 92.215, 135.39, 255.93, 589.76", \
          "76.831, 92.262, 135.36, 255.77, 589.79", \
          "77.316, 92.330, 135.40, 255.93, 589.83", \
          "78.424, 93.617, 136.11, 256.15, 589.60", \
          "262.95, 242.87, 242.84, 326.45, 1239.8" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "6.3004, 6.3010, 6.2943, 6.2939, 6.2774", \
          "6.2624, 6.2656, 6.2693, 6.2682, 6.2357", \
          "6.2035, 6.2080, 6.2178, 6.2305, 6.2279", \
          "6.1374, 6.1449, 6.1589, 6.1776, 6.2020", \
          "6.1451, 6.1434, 6.1404, 6.1452, 6.1571" );
        }
        fall_power (dsm_energy) {
          values ( \
          "5.6497, 5.6583, 5.6613, 5.6737, 5.6421", \
          "5.6006, 5.6091, 5.6174, 5.6148, 5.5852", \
          "5.5325, 5.5406, 5.5512, 5.5665, 5.5458", \
          "5.4449, 5.4533, 5.4689, 5.4893, 5.5152", \
          "5.4723, 5.4757, 5.4881, 5.5174, 3.8724" );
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
      max_transition     : 6042.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "288.69, 357.86, 543.88, 1037.9, 2357.7", \
          "342.81, 412.22, 598.29, 1094.6, 2412.2", \
          "551.07, 620.29, 806.22, 1303.2, 2622.3", \
          "1300.9, 1371.2, 1558.9, 2057.7, 3377.5", \
          "3405.6, 3487.3, 3684.5, 4199.0, 5562.4" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "195.97, 293.74, 552.77, 1237.7, 3049.5", \
          "195.98, 293.75, 552.77, 1237.7, 3049.5", \
          "196.08, 293.81, 552.75, 1237.7, 3049.5", \
          "197.23, 294.33, 552.86, 1237.8, 3049.6", \
          "271.58, 347.30, 577.34, 1246.3, 3053.9" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "702.41, 729.98, 784.25, 898.12, 1188.2", \
          "746.25, 774.02, 828.40, 943.16, 1230.3", \
          "923.84, 951.38, 1006.0, 1121.4, 1410.6", \
          "1625.5, 1653.6, 1708.7, 1825.2, 2114.3", \
          "4009.2, 4061.8, 4151.6, 4297.6, 4598.3" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "182.51, 192.19, 228.08, 361.08, 772.25", \
          "182.49, 192.18, 228.12, 360.85, 772.25", \
          "182.36, 191.92, 228.32, 360.74, 772.24", \
          "181.22, 190.82, 227.29, 360.68, 772.17", \
          "366.26, 364.26, 372.58, 456.11, 813.50" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.8295, 1.8317, 1.8200, 1.7986, 1.7579", \
          "1.8236, 1.8237, 1.8212, 1.8103, 1.7672", \
          "1.8055, 1.8050, 1.8036, 1.7892, 1.8103", \
          "1.7855, 1.7847, 1.7833, 1.7766, 1.7886", \
          "1.7991, 1.7974, 1.7959, 1.7929, 1.7898" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5447, 2.5262, 2.4863, 2.4307, 2.3818", \
          "2.5341, 2.5160, 2.4784, 2.4226, 2.3704", \
          "2.5289, 2.5113, 2.4773, 2.4270, 2.3768", \
          "2.6023, 2.5874, 2.5568, 2.5063, 2.4397", \
          "2.7879, 2.7693, 2.7338, 2.6739, 2.5934" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "294.84, 367.51, 560.91, 1064.2, 2392.2", \
          "348.68, 421.51, 614.81, 1120.1, 2446.8", \
          "554.97, 627.72, 821.20, 1327.9, 2657.3", \
          "1304.8, 1376.3, 1568.7, 2075.3, 3405.5", \
          "3469.9, 3555.8, 3747.8, 4240.5, 5563.2" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "192.17, 290.62, 550.88, 1237.7, 3049.5", \
          "192.16, 290.61, 550.88, 1237.7, 3049.5", \
          "192.17, 290.61, 550.85, 1237.7, 3049.5", \
          "193.55, 290.82, 550.61, 1237.7, 3049.5", \
          "340.07, 400.31, 599.92, 1247.7, 3050.7" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "873.27, 911.54, 978.46, 1100.3, 1381.7", \
          "916.85, 955.31, 1022.4, 1145.1, 1423.4", \
          "1093.0, 1131.6, 1198.7, 1322.0, 1602.3", \
          "1792.6, 1831.2, 1898.5, 2021.6, 2302.6", \
          "4306.2, 4368.6, 4468.1, 4618.5, 4909.2" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "178.57, 188.72, 218.75, 337.04, 711.50", \
          "178.59, 188.75, 218.68, 336.84, 711.46", \
          "178.66, 188.81, 218.90, 337.10, 711.56", \
          "179.22, 189.50, 219.72, 337.23, 711.67", \
          "324.04, 318.79, 320.99, 401.24, 734.43" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.2427, 2.2562, 2.2656, 2.2725, 2.2985", \
          "2.2354, 2.2457, 2.2581, 2.2619, 2.2698", \
          "2.1976, 2.2070, 2.2195, 2.2416, 2.2344", \
          "2.1448, 2.1537, 2.1682, 2.1846, 2.2116", \
          "2.1379, 2.1413, 2.1503, 2.1637, 2.1753" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2758, 2.2895, 2.3108, 2.3358, 2.3505", \
          "2.2652, 2.2784, 2.3012, 2.3243, 2.3297", \
          "2.2469, 2.2601, 2.2816, 2.3060, 2.3237", \
          "2.2233, 2.2332, 2.2490, 2.2682, 2.2881", \
          "2.2134, 2.2173, 2.2260, 2.2413, 2.2603" );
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
      max_transition     : 6042.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "270.05, 322.98, 458.97, 809.47, 1736.6", \
          "323.98, 377.07, 512.62, 864.65, 1788.7", \
          "530.64, 583.30, 718.53, 1071.2, 1998.6", \
          "1305.7, 1357.3, 1491.8, 1844.4, 2773.0", \
          "3606.5, 3679.4, 3824.8, 4172.7, 5089.9" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "124.13, 190.40, 365.80, 830.22, 2059.0", \
          "124.14, 190.41, 365.80, 830.22, 2059.0", \
          "124.16, 190.44, 365.81, 830.21, 2059.0", \
          "127.13, 191.40, 365.85, 830.24, 2058.9", \
          "273.77, 306.77, 430.86, 855.31, 2064.5" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "418.10, 437.03, 469.67, 526.58, 654.41", \
          "463.81, 482.91, 515.64, 573.33, 698.13", \
          "642.55, 661.62, 694.47, 752.83, 879.65", \
          "1338.5, 1358.5, 1392.4, 1451.3, 1579.1", \
          "3136.4, 3207.7, 3314.7, 3449.9, 3629.3" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "90.280, 97.961, 117.07, 172.65, 338.54", \
          "90.285, 97.954, 117.07, 172.80, 338.52", \
          "90.457, 98.326, 117.39, 172.88, 338.37", \
          "98.671, 103.91, 120.29, 174.04, 339.18", \
          "375.45, 375.75, 375.99, 390.32, 485.96" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "1.6915, 1.7224, 1.7555, 1.7869, 1.8026", \
          "1.6819, 1.7101, 1.7414, 1.7710, 1.8025", \
          "1.6401, 1.6621, 1.6882, 1.7168, 1.7577", \
          "1.5749, 1.5948, 1.6210, 1.6512, 1.6756", \
          "1.5802, 1.5859, 1.6071, 1.6362, 1.6638" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.5523, 2.5812, 2.6138, 2.6424, 2.6510", \
          "2.5422, 2.5695, 2.6046, 2.6298, 2.6221", \
          "2.5185, 2.5411, 2.5706, 2.5988, 2.6139", \
          "2.4698, 2.4881, 2.5137, 2.5441, 2.5708", \
          "2.5026, 2.5074, 2.5202, 2.5433, 2.5722" );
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
      max_transition     : 6042.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "989.26, 1096.6, 1364.5, 2065.5, 3919.3", \
          "1032.2, 1139.8, 1407.8, 2109.5, 3960.3", \
          "1210.6, 1318.2, 1586.2, 2288.7, 4141.5", \
          "1915.9, 2023.7, 2292.1, 2994.7, 4846.9", \
          "4576.3, 4708.9, 4979.8, 5674.5, 7524.6" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "213.08, 331.83, 673.37, 1600.5, 4057.9", \
          "213.07, 331.83, 673.37, 1600.5, 4057.9", \
          "213.08, 331.82, 673.38, 1600.5, 4057.9", \
          "213.30, 331.97, 673.38, 1600.5, 4057.9", \
          "348.92, 414.49, 696.21, 1601.9, 4058.4" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "856.24, 907.62, 987.08, 1114.3, 1381.0", \
          "912.46, 964.27, 1043.7, 1173.5, 1435.9", \
          "1113.8, 1165.6, 1245.3, 1376.1, 1641.7", \
          "1772.7, 1824.7, 1904.5, 2036.2, 2303.2", \
          "3707.5, 3806.7, 3938.0, 4108.5, 4395.5" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "176.08, 192.75, 234.11, 348.16, 676.85", \
          "176.06, 192.78, 234.12, 348.10, 676.71", \
          "176.04, 192.82, 234.12, 348.22, 676.83", \
          "175.95, 192.76, 234.17, 348.79, 676.79", \
          "362.89, 364.56, 375.17, 446.60, 729.31" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "2.0950, 2.1049, 2.1139, 2.1276, 2.1392", \
          "2.0894, 2.0989, 2.1093, 2.1207, 2.1253", \
          "2.1021, 2.1117, 2.1221, 2.1354, 2.1482", \
          "2.1599, 2.1703, 2.1815, 2.1932, 2.2029", \
          "1.1429, 1.1524, 1.1632, 1.1786, 1.1941" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.2455, 1.2619, 1.2753, 1.2811, 1.2951", \
          "1.2493, 1.2630, 1.2812, 1.2817, 1.2895", \
          "1.2345, 1.2491, 1.2667, 1.2786, 1.2833", \
          "1.2226, 1.2362, 1.2521, 1.2652, 1.2745", \
          "1.8971, 1.9021, 1.9117, 1.9248, 1.9394" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "1245.9, 1354.2, 1623.6, 2326.1, 4181.2", \
          "1289.8, 1398.3, 1667.8, 2371.1, 4223.1", \
          "1467.4, 1575.9, 1845.3, 2549.5, 4403.8", \
          "2167.8, 2276.2, 2546.1, 3250.6, 5105.4", \
          "4456.6, 4565.2, 4834.6, 5538.7, 7394.4" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "213.59, 332.29, 673.87, 1601.0, 4058.4", \
          "213.60, 332.30, 673.86, 1601.0, 4058.4", \
          "213.66, 332.30, 673.88, 1601.0, 4058.4", \
          "213.80, 332.44, 673.89, 1601.0, 4058.4", \
          "216.91, 334.23, 674.25, 1601.0, 4058.4" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "1283.0, 1333.5, 1412.6, 1543.0, 1811.1", \
          "1327.4, 1378.2, 1457.3, 1588.6, 1853.3", \
          "1505.2, 1555.9, 1635.1, 1767.3, 2034.0", \
          "2197.1, 2247.9, 2327.4, 2460.1, 2727.1", \
          "4753.0, 4810.9, 4898.2, 5037.6, 5308.1" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "172.07, 189.38, 231.72, 347.09, 675.12", \
          "172.05, 189.42, 231.72, 347.10, 674.99", \
          "172.04, 189.38, 231.69, 347.45, 675.01", \
          "172.27, 189.59, 231.90, 347.90, 674.74", \
          "203.27, 217.37, 254.77, 361.69, 679.79" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "2.4393, 2.4540, 2.4721, 2.4959, 2.5189", \
          "2.4301, 2.4445, 2.4635, 2.4855, 2.5045", \
          "2.4133, 2.4276, 2.4462, 2.4695, 2.4910", \
          "2.3829, 2.3969, 2.4164, 2.4390, 2.4641", \
          "2.3664, 2.3783, 2.3945, 2.4143, 2.4331" );
        }
        fall_power (dsm_energy) {
          values ( \
          "2.2823, 2.2869, 2.2952, 2.3098, 2.3215", \
          "2.2744, 2.2788, 2.2880, 2.3018, 2.3047", \
          "2.2635, 2.2680, 2.2768, 2.2905, 2.3056", \
          "2.2452, 2.2491, 2.2569, 2.2693, 2.2854", \
          "2.2411, 2.2416, 2.2439, 2.2525, 2.2669" );
        }
      }
    }
  }

}
