/* Test library written for meltcalc's verify tests.
   ONE xor-like cell, X = A^B, written the way meltcalc writes a non-unate input: per related
   pin one timing() group per sensitising state (when/sdf_cond, each its own sense) and one
   unconditioned group per sense holding the element-wise maximum over that sense's states
   (one state per sense here, so each equals its state's tables).
   Every number is invented (round, clearly fake): entry [i][j] of a table is
   base + 0.2*i + 0.1*j, bases differ per group and table (+0.01 each).
   Not a real process. */
library (test_xor2) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.80;
  default_max_transition : 5.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  operating_conditions (fake_tt) {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.80;
  }
  default_operating_conditions : fake_tt;
  lu_table_template (tmpl_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.5");
    index_2 ("0.01, 0.05, 0.2");
  }
  cell (test_xor2) {
    area : 8.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.5;
      /* A, state B=0: bases 0.11 .. 0.14 */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (tmpl_3x3) {
          values ("0.11, 0.21, 0.31", \
                  "0.31, 0.41, 0.51", \
                  "0.51, 0.61, 0.71");
        }
        rise_transition (tmpl_3x3) {
          values ("0.12, 0.22, 0.32", \
                  "0.32, 0.42, 0.52", \
                  "0.52, 0.62, 0.72");
        }
        cell_fall (tmpl_3x3) {
          values ("0.13, 0.23, 0.33", \
                  "0.33, 0.43, 0.53", \
                  "0.53, 0.63, 0.73");
        }
        fall_transition (tmpl_3x3) {
          values ("0.14, 0.24, 0.34", \
                  "0.34, 0.44, 0.54", \
                  "0.54, 0.64, 0.74");
        }
      }
      /* A, state B=1: bases 0.15 .. 0.18 */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (tmpl_3x3) {
          values ("0.15, 0.25, 0.35", \
                  "0.35, 0.45, 0.55", \
                  "0.55, 0.65, 0.75");
        }
        rise_transition (tmpl_3x3) {
          values ("0.16, 0.26, 0.36", \
                  "0.36, 0.46, 0.56", \
                  "0.56, 0.66, 0.76");
        }
        cell_fall (tmpl_3x3) {
          values ("0.17, 0.27, 0.37", \
                  "0.37, 0.47, 0.57", \
                  "0.57, 0.67, 0.77");
        }
        fall_transition (tmpl_3x3) {
          values ("0.18, 0.28, 0.38", \
                  "0.38, 0.48, 0.58", \
                  "0.58, 0.68, 0.78");
        }
      }
      /* A, worst positive_unate (= state B=0) */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.11, 0.21, 0.31", \
                  "0.31, 0.41, 0.51", \
                  "0.51, 0.61, 0.71");
        }
        rise_transition (tmpl_3x3) {
          values ("0.12, 0.22, 0.32", \
                  "0.32, 0.42, 0.52", \
                  "0.52, 0.62, 0.72");
        }
        cell_fall (tmpl_3x3) {
          values ("0.13, 0.23, 0.33", \
                  "0.33, 0.43, 0.53", \
                  "0.53, 0.63, 0.73");
        }
        fall_transition (tmpl_3x3) {
          values ("0.14, 0.24, 0.34", \
                  "0.34, 0.44, 0.54", \
                  "0.54, 0.64, 0.74");
        }
      }
      /* A, worst negative_unate (= state B=1) */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.15, 0.25, 0.35", \
                  "0.35, 0.45, 0.55", \
                  "0.55, 0.65, 0.75");
        }
        rise_transition (tmpl_3x3) {
          values ("0.16, 0.26, 0.36", \
                  "0.36, 0.46, 0.56", \
                  "0.56, 0.66, 0.76");
        }
        cell_fall (tmpl_3x3) {
          values ("0.17, 0.27, 0.37", \
                  "0.37, 0.47, 0.57", \
                  "0.57, 0.67, 0.77");
        }
        fall_transition (tmpl_3x3) {
          values ("0.18, 0.28, 0.38", \
                  "0.38, 0.48, 0.58", \
                  "0.58, 0.68, 0.78");
        }
      }
      /* B, state A=0: bases 0.51 .. 0.54 */
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise (tmpl_3x3) {
          values ("0.51, 0.61, 0.71", \
                  "0.71, 0.81, 0.91", \
                  "0.91, 1.01, 1.11");
        }
        rise_transition (tmpl_3x3) {
          values ("0.52, 0.62, 0.72", \
                  "0.72, 0.82, 0.92", \
                  "0.92, 1.02, 1.12");
        }
        cell_fall (tmpl_3x3) {
          values ("0.53, 0.63, 0.73", \
                  "0.73, 0.83, 0.93", \
                  "0.93, 1.03, 1.13");
        }
        fall_transition (tmpl_3x3) {
          values ("0.54, 0.64, 0.74", \
                  "0.74, 0.84, 0.94", \
                  "0.94, 1.04, 1.14");
        }
      }
      /* B, state A=1: bases 0.55 .. 0.58 */
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (tmpl_3x3) {
          values ("0.55, 0.65, 0.75", \
                  "0.75, 0.85, 0.95", \
                  "0.95, 1.05, 1.15");
        }
        rise_transition (tmpl_3x3) {
          values ("0.56, 0.66, 0.76", \
                  "0.76, 0.86, 0.96", \
                  "0.96, 1.06, 1.16");
        }
        cell_fall (tmpl_3x3) {
          values ("0.57, 0.67, 0.77", \
                  "0.77, 0.87, 0.97", \
                  "0.97, 1.07, 1.17");
        }
        fall_transition (tmpl_3x3) {
          values ("0.58, 0.68, 0.78", \
                  "0.78, 0.88, 0.98", \
                  "0.98, 1.08, 1.18");
        }
      }
      /* B, worst positive_unate (= state A=0) */
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.51, 0.61, 0.71", \
                  "0.71, 0.81, 0.91", \
                  "0.91, 1.01, 1.11");
        }
        rise_transition (tmpl_3x3) {
          values ("0.52, 0.62, 0.72", \
                  "0.72, 0.82, 0.92", \
                  "0.92, 1.02, 1.12");
        }
        cell_fall (tmpl_3x3) {
          values ("0.53, 0.63, 0.73", \
                  "0.73, 0.83, 0.93", \
                  "0.93, 1.03, 1.13");
        }
        fall_transition (tmpl_3x3) {
          values ("0.54, 0.64, 0.74", \
                  "0.74, 0.84, 0.94", \
                  "0.94, 1.04, 1.14");
        }
      }
      /* B, worst negative_unate (= state A=1) */
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.55, 0.65, 0.75", \
                  "0.75, 0.85, 0.95", \
                  "0.95, 1.05, 1.15");
        }
        rise_transition (tmpl_3x3) {
          values ("0.56, 0.66, 0.76", \
                  "0.76, 0.86, 0.96", \
                  "0.96, 1.06, 1.16");
        }
        cell_fall (tmpl_3x3) {
          values ("0.57, 0.67, 0.77", \
                  "0.77, 0.87, 0.97", \
                  "0.97, 1.07, 1.17");
        }
        fall_transition (tmpl_3x3) {
          values ("0.58, 0.68, 0.78", \
                  "0.78, 0.88, 0.98", \
                  "0.98, 1.08, 1.18");
        }
      }
    }
  }
}
