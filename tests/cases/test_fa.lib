/* Test library written for meltcalc's verify tests.
   ONE full-adder-like cell with two outputs: COUT = majority(A, B, CIN), SUM = A^B^CIN
   (ABC skips multi-output cells, so ABC never maps a design onto it).
   Timing groups carry no `when`. Every number is invented (round, clearly fake): entry [i][j]
   of a table is base + 0.2*i + 0.1*j, bases differ per group and table (+0.01 each).
   Not a real process. */
library (test_fa) {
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
  cell (test_fa) {
    area : 20.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (COUT) {
      direction : output;
      function : "(A&B) | (A&CIN) | (B&CIN)";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.31, 0.41, 0.51", \
                  "0.51, 0.61, 0.71", \
                  "0.71, 0.81, 0.91");
        }
        rise_transition (tmpl_3x3) {
          values ("0.32, 0.42, 0.52", \
                  "0.52, 0.62, 0.72", \
                  "0.72, 0.82, 0.92");
        }
        cell_fall (tmpl_3x3) {
          values ("0.33, 0.43, 0.53", \
                  "0.53, 0.63, 0.73", \
                  "0.73, 0.83, 0.93");
        }
        fall_transition (tmpl_3x3) {
          values ("0.34, 0.44, 0.54", \
                  "0.54, 0.64, 0.74", \
                  "0.74, 0.84, 0.94");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.35, 0.45, 0.55", \
                  "0.55, 0.65, 0.75", \
                  "0.75, 0.85, 0.95");
        }
        rise_transition (tmpl_3x3) {
          values ("0.36, 0.46, 0.56", \
                  "0.56, 0.66, 0.76", \
                  "0.76, 0.86, 0.96");
        }
        cell_fall (tmpl_3x3) {
          values ("0.37, 0.47, 0.57", \
                  "0.57, 0.67, 0.77", \
                  "0.77, 0.87, 0.97");
        }
        fall_transition (tmpl_3x3) {
          values ("0.38, 0.48, 0.58", \
                  "0.58, 0.68, 0.78", \
                  "0.78, 0.88, 0.98");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.39, 0.49, 0.59", \
                  "0.59, 0.69, 0.79", \
                  "0.79, 0.89, 0.99");
        }
        rise_transition (tmpl_3x3) {
          values ("0.40, 0.50, 0.60", \
                  "0.60, 0.70, 0.80", \
                  "0.80, 0.90, 1.00");
        }
        cell_fall (tmpl_3x3) {
          values ("0.41, 0.51, 0.61", \
                  "0.61, 0.71, 0.81", \
                  "0.81, 0.91, 1.01");
        }
        fall_transition (tmpl_3x3) {
          values ("0.42, 0.52, 0.62", \
                  "0.62, 0.72, 0.82", \
                  "0.82, 0.92, 1.02");
        }
      }
    }
    pin (SUM) {
      direction : output;
      function : "A^B^CIN";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.41, 0.51, 0.61", \
                  "0.61, 0.71, 0.81", \
                  "0.81, 0.91, 1.01");
        }
        rise_transition (tmpl_3x3) {
          values ("0.42, 0.52, 0.62", \
                  "0.62, 0.72, 0.82", \
                  "0.82, 0.92, 1.02");
        }
        cell_fall (tmpl_3x3) {
          values ("0.43, 0.53, 0.63", \
                  "0.63, 0.73, 0.83", \
                  "0.83, 0.93, 1.03");
        }
        fall_transition (tmpl_3x3) {
          values ("0.44, 0.54, 0.64", \
                  "0.64, 0.74, 0.84", \
                  "0.84, 0.94, 1.04");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.45, 0.55, 0.65", \
                  "0.65, 0.75, 0.85", \
                  "0.85, 0.95, 1.05");
        }
        rise_transition (tmpl_3x3) {
          values ("0.46, 0.56, 0.66", \
                  "0.66, 0.76, 0.86", \
                  "0.86, 0.96, 1.06");
        }
        cell_fall (tmpl_3x3) {
          values ("0.47, 0.57, 0.67", \
                  "0.67, 0.77, 0.87", \
                  "0.87, 0.97, 1.07");
        }
        fall_transition (tmpl_3x3) {
          values ("0.48, 0.58, 0.68", \
                  "0.68, 0.78, 0.88", \
                  "0.88, 0.98, 1.08");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.49, 0.59, 0.69", \
                  "0.69, 0.79, 0.89", \
                  "0.89, 0.99, 1.09");
        }
        rise_transition (tmpl_3x3) {
          values ("0.50, 0.60, 0.70", \
                  "0.70, 0.80, 0.90", \
                  "0.90, 1.00, 1.10");
        }
        cell_fall (tmpl_3x3) {
          values ("0.51, 0.61, 0.71", \
                  "0.71, 0.81, 0.91", \
                  "0.91, 1.01, 1.11");
        }
        fall_transition (tmpl_3x3) {
          values ("0.52, 0.62, 0.72", \
                  "0.72, 0.82, 0.92", \
                  "0.92, 1.02, 1.12");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.53, 0.63, 0.73", \
                  "0.73, 0.83, 0.93", \
                  "0.93, 1.03, 1.13");
        }
        rise_transition (tmpl_3x3) {
          values ("0.54, 0.64, 0.74", \
                  "0.74, 0.84, 0.94", \
                  "0.94, 1.04, 1.14");
        }
        cell_fall (tmpl_3x3) {
          values ("0.55, 0.65, 0.75", \
                  "0.75, 0.85, 0.95", \
                  "0.95, 1.05, 1.15");
        }
        fall_transition (tmpl_3x3) {
          values ("0.56, 0.66, 0.76", \
                  "0.76, 0.86, 0.96", \
                  "0.96, 1.06, 1.16");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.57, 0.67, 0.77", \
                  "0.77, 0.87, 0.97", \
                  "0.97, 1.07, 1.17");
        }
        rise_transition (tmpl_3x3) {
          values ("0.58, 0.68, 0.78", \
                  "0.78, 0.88, 0.98", \
                  "0.98, 1.08, 1.18");
        }
        cell_fall (tmpl_3x3) {
          values ("0.59, 0.69, 0.79", \
                  "0.79, 0.89, 0.99", \
                  "0.99, 1.09, 1.19");
        }
        fall_transition (tmpl_3x3) {
          values ("0.60, 0.70, 0.80", \
                  "0.80, 0.90, 1.00", \
                  "1.00, 1.10, 1.20");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.61, 0.71, 0.81", \
                  "0.81, 0.91, 1.01", \
                  "1.01, 1.11, 1.21");
        }
        rise_transition (tmpl_3x3) {
          values ("0.62, 0.72, 0.82", \
                  "0.82, 0.92, 1.02", \
                  "1.02, 1.12, 1.22");
        }
        cell_fall (tmpl_3x3) {
          values ("0.63, 0.73, 0.83", \
                  "0.83, 0.93, 1.03", \
                  "1.03, 1.13, 1.23");
        }
        fall_transition (tmpl_3x3) {
          values ("0.64, 0.74, 0.84", \
                  "0.84, 0.94, 1.04", \
                  "1.04, 1.14, 1.24");
        }
      }
    }
  }
}
