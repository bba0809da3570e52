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
 *                 at least the heaviest net, 49.279 fF
 *   heaviest net  9 x the largest dsm_xnor2_2 input, 1 x the largest input of the library,
 *                 and 1.5 x 5.0 fF of wire
 *   slews         geometric, the reference slew in the middle and the top at least
 *                 the slowest output slew at the largest load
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
  default_max_transition        : 9971.0;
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
    index_1 ("16.353, 81.261, 403.80, 2006.6, 9971.0");
    index_2 ("4.4486, 8.8973, 17.795, 35.589, 71.178");
  }

  power_lut_template (dsm_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("16.353, 81.261, 403.80, 2006.6, 9971.0");
    index_2 ("4.4486, 8.8973, 17.795, 35.589, 71.178");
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
      max_capacitance    : 71.178;
      max_transition     : 9971.0;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "215.29, 322.55, 534.90, 960.40, 1812.0", \
          "250.99, 359.40, 573.70, 999.87, 1849.7", \
          "441.99, 550.25, 765.18, 1192.8, 2045.0", \
          "1290.7, 1488.9, 1736.3, 2162.9, 3015.1", \
          "3312.0, 4116.6, 5161.8, 6410.3, 7811.2" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "218.38, 359.53, 641.86, 1206.6, 2336.0", \
          "218.38, 359.52, 641.86, 1206.6, 2336.0", \
          "218.41, 359.54, 641.87, 1206.6, 2336.0", \
          "556.12, 596.58, 742.98, 1214.4, 2336.0", \
          "2297.2, 2550.5, 2808.6, 3040.5, 3337.1" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "36.890, 50.493, 76.790, 133.44, 245.42", \
          "82.449, 96.412, 124.10, 179.50, 289.61", \
          "293.84, 318.54, 349.55, 405.41, 516.73", \
          "1022.8, 1146.6, 1294.3, 1458.2, 1632.6", \
          "3071.0, 3634.4, 4331.3, 5124.1, 5976.2" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "31.423, 51.605, 92.031, 172.92, 334.65", \
          "31.444, 51.574, 92.061, 172.89, 334.67", \
          "74.962, 79.878, 103.71, 173.73, 334.63", \
          "387.53, 398.83, 409.52, 419.00, 458.34", \
          "1801.7, 1910.7, 1999.1, 2059.4, 2097.7" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.91934, 0.92702, 0.93023, 0.93221, 0.93103", \
          "0.89608, 0.90722, 0.91635, 0.91993, 0.91770", \
          "0.86272, 0.87402, 0.88702, 0.90046, 0.91058", \
          "0.84598, 0.85118, 0.85954, 0.87002, 0.88194", \
          "0.93946, 0.92282, 0.90557, 0.89197, 0.88248" );
        }
        fall_power (dsm_energy) {
          values ( \
          "-0.078385, -0.075164, -0.074000, -0.073451, -0.071217", \
          "-0.091330, -0.084249, -0.079244, -0.076444, -0.074727", \
          "-0.12290, -0.11067, -0.098038, -0.087749, -0.081015", \
          "-0.14049, -0.13498, -0.12612, -0.11435, -0.10120", \
          "-0.023304, -0.042187, -0.062828, -0.080877, -0.092382" );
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
    cell_leakage_power : 0.43796;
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
      value : 0.41281;
    }
    leakage_power () {
      when  : "!A&B";
      value : 0.41267;
    }
    leakage_power () {
      when  : "A&!B";
      value : 0.46320;
    }
    leakage_power () {
      when  : "A&B";
      value : 0.46318;
    }
    pin (A) {
      direction          : input;
      capacitance        : 4.0233;
      rise_capacitance   : 4.0246;
      fall_capacitance   : 4.0220;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 2.3394;
      rise_capacitance   : 2.3382;
      fall_capacitance   : 2.3406;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "!(A^B)";
      max_capacitance    : 71.178;
      max_transition     : 9971.0;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "515.21, 864.17, 1597.9, 3051.2, 5917.1", \
          "565.06, 916.03, 1633.4, 3084.1, 5944.5", \
          "781.85, 1132.7, 1840.5, 3265.7, 6131.3", \
          "1661.7, 2024.1, 2747.0, 4178.0, 7029.3", \
          "4347.4, 5268.8, 6659.0, 8265.2, 10850.6" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "660.99, 1148.4, 2121.3, 4072.4, 7974.3", \
          "661.01, 1148.4, 2121.3, 4072.4, 7974.3", \
          "660.96, 1148.4, 2123.7, 4072.4, 7974.3", \
          "658.71, 1147.4, 2123.7, 4074.8, 7976.7", \
          "757.34, 3184.5, 3596.4, 4840.9, 8190.3" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "594.68, 760.31, 1113.5, 1854.7, 3374.2", \
          "629.72, 795.99, 1150.7, 1892.2, 3409.8", \
          "821.05, 988.38, 1344.5, 2087.2, 3606.1", \
          "1790.9, 1960.6, 2319.2, 3063.2, 4581.2", \
          "5506.2, 6161.4, 6991.9, 7972.5, 9303.8" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "444.65, 716.26, 1307.2, 2499.8, 4885.4", \
          "443.70, 716.08, 1307.2, 2499.8, 4885.4", \
          "441.27, 715.51, 1307.2, 2499.8, 4885.4", \
          "444.37, 716.61, 1307.3, 2499.8, 4885.4", \
          "2550.5, 2998.5, 3463.9, 4037.3, 5604.2" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.28560, 0.28036, 1.0732, 1.0813, 1.0809", \
          "0.29541, 0.28664, 1.0568, 1.0593, 1.0708", \
          "0.27769, 0.27345, 0.26202, 1.0434, 1.0386", \
          "0.26432, 0.26099, 0.25546, 0.25709, 0.25198", \
          "0.33082, 1.0748, 1.0729, 1.0700, 1.0849" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.2975, 1.2777, 1.2540, 1.2335, 1.2147", \
          "1.2892, 1.2672, 1.2423, 1.2192, 1.1996", \
          "1.2989, 1.2758, 1.2474, 1.2195, 1.1964", \
          "1.3714, 1.3462, 1.3123, 1.2737, 1.2344", \
          "0.28522, 0.28196, 0.27982, 0.27931, 0.28036" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : non_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "971.47, 1316.9, 2015.2, 3426.9, 6262.5", \
          "1008.5, 1354.2, 2053.7, 3462.2, 6291.0", \
          "1200.0, 1545.8, 2245.1, 3655.2, 6488.9", \
          "2158.3, 2499.7, 3194.4, 4600.4, 7432.6", \
          "6089.4, 6729.3, 7696.5, 9181.3, 12038.9" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "779.90, 1170.9, 2123.3, 4072.4, 7974.3", \
          "780.10, 1170.9, 2123.3, 4072.5, 7974.3", \
          "782.48, 1171.9, 2123.3, 4072.5, 7974.3", \
          "871.18, 1209.2, 2124.6, 4072.5, 7974.3", \
          "2900.4, 2927.1, 3048.3, 4307.4, 7978.1" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "806.95, 997.19, 1380.1, 2149.7, 3691.6", \
          "843.47, 1033.9, 1417.7, 2187.1, 3726.6", \
          "1034.4, 1224.9, 1608.9, 2378.8, 3919.7", \
          "2003.0, 2192.8, 2576.4, 3346.6, 4888.4", \
          "5329.0, 5590.5, 6286.3, 7332.1, 8943.2" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "413.42, 708.17, 1303.6, 2496.3, 4881.8", \
          "413.42, 708.18, 1303.6, 2496.3, 4881.8", \
          "413.43, 708.19, 1303.6, 2496.3, 4881.8", \
          "413.87, 708.28, 1303.7, 2496.3, 4881.9", \
          "666.94, 2581.5, 2814.1, 3287.2, 5204.9" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "1.4098, 1.4106, 1.3753, 1.4093, 1.4129", \
          "1.4025, 1.4025, 1.3687, 1.4001, 1.4039", \
          "1.3907, 1.3925, 1.3669, 1.3955, 1.3955", \
          "1.3716, 1.3759, 1.3728, 1.3878, 1.3914", \
          "1.3908, 1.3880, 1.3852, 1.3712, 1.3991" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.4910, 1.4969, 1.4999, 1.5016, 1.4986", \
          "1.4823, 1.4873, 1.4903, 1.4891, 1.4875", \
          "1.4637, 1.4695, 1.4734, 1.4749, 1.4767", \
          "1.4349, 1.4425, 1.4491, 1.4560, 1.4617", \
          "1.4578, 0.91184, 0.90933, 0.90680, 0.90640" );
        }
      }
    }
  }

  cell (dsm_and2_2) {
    area : 22.5216;
    cell_leakage_power : 0.58770;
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
      value : 0.39640;
    }
    leakage_power () {
      when  : "!A&B";
      value : 0.65161;
    }
    leakage_power () {
      when  : "A&!B";
      value : 0.82859;
    }
    leakage_power () {
      when  : "A&B";
      value : 0.47420;
    }
    pin (A) {
      direction          : input;
      capacitance        : 4.2926;
      rise_capacitance   : 4.2923;
      fall_capacitance   : 4.2930;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction          : input;
      capacitance        : 2.5787;
      rise_capacitance   : 2.5804;
      fall_capacitance   : 2.5770;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction          : output;
      function           : "A&B";
      max_capacitance    : 71.178;
      max_transition     : 9971.0;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "317.74, 453.95, 729.46, 1291.4, 2420.5", \
          "364.07, 501.47, 779.31, 1339.8, 2465.9", \
          "587.63, 725.15, 1003.6, 1564.6, 2690.7", \
          "1507.5, 1652.0, 1943.3, 2521.6, 3663.2", \
          "4321.9, 4491.4, 4798.2, 5403.8, 6617.3" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "330.15, 530.71, 931.69, 1733.6, 3337.3", \
          "330.11, 530.70, 931.69, 1733.6, 3337.3", \
          "330.16, 530.70, 931.70, 1733.6, 3337.3", \
          "331.96, 531.72, 932.33, 1733.6, 3337.3", \
          "487.30, 628.71, 977.68, 1755.5, 3354.4" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "683.43, 822.20, 1107.7, 1698.3, 2904.9", \
          "718.21, 857.45, 1144.4, 1735.4, 2940.0", \
          "908.61, 1048.3, 1336.8, 1929.5, 3136.0", \
          "1881.5, 2023.1, 2313.8, 2909.0, 4117.4", \
          "5082.9, 5251.2, 5571.3, 6213.6, 7507.2" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "459.52, 696.94, 1184.6, 2164.3, 4121.6", \
          "459.45, 696.88, 1184.6, 2164.3, 4121.6", \
          "459.22, 696.70, 1184.6, 2164.3, 4121.6", \
          "459.92, 696.59, 1184.4, 2164.4, 4121.7", \
          "690.04, 869.00, 1301.4, 2250.4, 4196.5" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.68509, 0.67649, 0.65836, 0.65755, 0.63053", \
          "0.70047, 0.69030, 0.67374, 0.65493, 0.61811", \
          "0.67689, 0.67246, 0.66580, 0.65924, 0.64097", \
          "0.65731, 0.65471, 0.65143, 0.64606, 0.64039", \
          "0.71486, 0.71137, 0.70712, 0.70196, 0.69602" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.7111, 1.6859, 1.6506, 1.6155, 1.5840", \
          "1.7004, 1.6750, 1.6404, 1.6033, 1.5704", \
          "1.6989, 1.6768, 1.6469, 1.6117, 1.5763", \
          "1.7709, 1.7506, 1.7211, 1.6831, 1.6410", \
          "1.9572, 1.9361, 1.9051, 1.8634, 1.8135" );
        }
      }
      timing () {
        related_pin  : "B";
        timing_sense : positive_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "353.49, 498.54, 785.36, 1358.3, 2497.1", \
          "398.99, 544.55, 832.89, 1404.8, 2541.7", \
          "621.10, 767.04, 1056.1, 1629.2, 2767.9", \
          "1577.2, 1721.9, 2010.8, 2584.7, 3725.0", \
          "4696.2, 4873.4, 5165.8, 5724.9, 6859.0" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "325.29, 527.39, 930.67, 1733.6, 3337.3", \
          "325.29, 527.40, 930.66, 1733.6, 3337.3", \
          "325.24, 527.38, 930.65, 1733.6, 3337.3", \
          "327.35, 527.85, 930.36, 1733.6, 3337.3", \
          "582.30, 707.04, 1018.9, 1759.7, 3342.1" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "859.98, 958.56, 1151.4, 1536.8, 2307.5", \
          "895.52, 994.30, 1188.1, 1573.4, 2341.5", \
          "1084.5, 1183.2, 1377.2, 1762.8, 2532.4", \
          "2054.0, 2152.5, 2346.4, 2732.6, 3503.0", \
          "5731.4, 5869.2, 6088.3, 6481.8, 7254.7" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "243.38, 373.18, 642.01, 1186.9, 2278.8", \
          "243.38, 373.17, 642.00, 1186.9, 2278.8", \
          "243.43, 373.19, 642.01, 1186.9, 2278.8", \
          "243.91, 373.41, 642.01, 1186.9, 2278.8", \
          "403.68, 503.73, 721.50, 1222.2, 2293.9" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (dsm_energy) {
          values ( \
          "1.3714, 1.3747, 1.3728, 1.3693, 1.3767", \
          "1.3671, 1.3686, 1.3679, 1.3580, 1.3619", \
          "1.3326, 1.3367, 1.3395, 1.3396, 1.3351", \
          "1.2910, 1.2952, 1.2998, 1.3043, 1.3054", \
          "1.3235, 1.3245, 1.3318, 1.3363, 1.3313" );
        }
        fall_power (dsm_energy) {
          values ( \
          "1.7305, 1.7377, 1.7435, 1.7476, 1.7460", \
          "1.7184, 1.7249, 1.7309, 1.7339, 1.7315", \
          "1.6953, 1.7012, 1.7073, 1.7126, 1.7152", \
          "1.6632, 1.6674, 1.6723, 1.6769, 1.6808", \
          "1.6867, 1.6890, 1.6923, 1.6967, 1.7025" );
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
