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
 *                 at least the heaviest net, 51.986 fF (10 x dsm_inv_2 A and
 *                 1.5 x 5.0 fF of wire)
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
  default_max_transition        : 795.21;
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
    index_1 ("22.089, 54.107, 132.53, 324.64, 795.21");
    index_2 ("4.4486, 8.8973, 17.795, 35.589, 71.178");
  }

  power_lut_template (dsm_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("22.089, 54.107, 132.53, 324.64, 795.21");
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
      max_transition     : 795.21;
      related_power_pin  : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;
        cell_rise (dsm_delay) {
          values ( \
          "72.430, 104.61, 168.10, 294.31, 545.86", \
          "90.561, 122.74, 186.43, 312.92, 564.95", \
          "136.48, 168.52, 232.14, 358.76, 611.14", \
          "246.85, 282.45, 345.71, 472.17, 724.59", \
          "436.16, 519.44, 621.44, 752.01, 1003.9" );
        }
        rise_transition (dsm_delay) {
          values ( \
          "65.097, 107.81, 193.25, 364.15, 705.92", \
          "65.101, 107.81, 193.25, 364.15, 705.93", \
          "65.728, 107.82, 193.25, 364.14, 705.93", \
          "100.74, 124.41, 195.18, 364.14, 705.93", \
          "238.89, 255.20, 278.26, 388.66, 705.92" );
        }
        cell_fall (dsm_delay) {
          values ( \
          "21.820, 25.417, 32.498, 46.695, 74.656", \
          "43.894, 47.638, 54.782, 68.999, 97.377", \
          "90.509, 98.926, 109.02, 123.44, 151.92", \
          "180.97, 201.65, 226.28, 253.78, 285.10", \
          "347.38, 396.96, 456.48, 522.90, 593.98" );
        }
        fall_transition (dsm_delay) {
          values ( \
          "8.1807, 13.428, 24.069, 45.305, 87.773", \
          "10.964, 14.627, 24.205, 45.324, 87.765", \
          "25.910, 27.131, 31.209, 47.139, 87.849", \
          "64.814, 67.090, 69.428, 72.914, 97.543", \
          "158.56, 164.36, 169.48, 173.85, 177.84" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (dsm_energy) {
          values ( \
          "0.89633, 0.90828, 0.91923, 0.92405, 0.92700", \
          "0.87560, 0.88884, 0.90270, 0.91397, 0.92016", \
          "0.85723, 0.86895, 0.88271, 0.89728, 0.90977", \
          "0.84732, 0.85520, 0.86528, 0.87790, 0.89159", \
          "0.86118, 0.86078, 0.86271, 0.86817, 0.87591" );
        }
        fall_power (dsm_energy) {
          values ( \
          "-0.10343, -0.095862, -0.089962, -0.086755, -0.084563", \
          "-0.12119, -0.10887, -0.098611, -0.091684, -0.087428", \
          "-0.14236, -0.12884, -0.11382, -0.10148, -0.093138", \
          "-0.15448, -0.14512, -0.13180, -0.11707, -0.10388", \
          "-0.13533, -0.13651, -0.13409, -0.12678, -0.11563" );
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
