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
 *                 at least the heaviest net, 51.986 fF (10 x dsm_inv_2 A and
 *                 1.5 x 5.0 fF of wire)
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
  default_max_transition        : 2422.8;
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
    index_1 ("67.300, 164.85, 403.80, 989.11, 2422.8");
    index_2 ("4.4486, 8.8973, 17.795, 35.589, 71.178");
  }

  power_lut_template (dsm_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("67.300, 164.85, 403.80, 989.11, 2422.8");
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
      max_transition     : 2422.8;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "243.11, 351.41, 565.54, 991.13, 1841.5", \
          "299.43, 407.96, 622.85, 1049.7, 1900.6", \
          "441.99, 550.25, 765.18, 1192.8, 2045.0", \
          "793.89, 904.31, 1118.4, 1545.7, 2398.5", \
          "1459.8, 1696.1, 1988.2, 2416.1, 3267.8" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "218.39, 359.53, 641.86, 1206.6, 2336.0", \
          "218.39, 359.53, 641.86, 1206.6, 2336.0", \
          "218.41, 359.54, 641.87, 1206.6, 2336.0", \
          "292.08, 387.51, 642.28, 1206.6, 2336.0", \
          "664.22, 712.53, 819.96, 1240.9, 2336.0" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "72.668, 86.570, 114.29, 168.76, 280.51", \
          "140.68, 154.84, 182.77, 238.20, 348.45", \
          "293.84, 318.54, 349.55, 405.41, 516.73", \
          "598.38, 659.49, 732.18, 813.35, 925.65", \
          "1174.3, 1323.5, 1501.5, 1699.6, 1909.8" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "31.441, 51.641, 92.034, 172.89, 334.57", \
          "35.860, 53.006, 92.123, 172.96, 334.55", \
          "74.962, 79.878, 103.71, 173.73, 334.63", \
          "188.31, 194.89, 201.32, 226.80, 346.39", \
          "468.48, 482.25, 494.90, 505.52, 526.69" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.90003, 0.90947, 0.91696, 0.92549, 0.92036", \
          "0.88085, 0.89292, 0.90497, 0.91330, 0.92232", \
          "0.86272, 0.87402, 0.88702, 0.90046, 0.91058", \
          "0.84914, 0.85849, 0.86929, 0.88212, 0.89529", \
          "0.84690, 0.85083, 0.85807, 0.86766, 0.87887" );
        }
        fall_power (dsm_energy) {
          values ( \
          "-0.088585, -0.083076, -0.078778, -0.075245, -0.074294", \
          "-0.10386, -0.093519, -0.085286, -0.079453, -0.076026", \
          "-0.12290, -0.11067, -0.098038, -0.087749, -0.081015", \
          "-0.13854, -0.12839, -0.11572, -0.10190, -0.090394", \
          "-0.13813, -0.13436, -0.12726, -0.11650, -0.10410" );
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

}
