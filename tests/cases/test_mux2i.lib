/* Test library written for meltcalc's verify tests.
   ONE inverting-mux-like cell, Y = !(S ? A1 : A0), written as a sum of products.
   Timing groups carry no `when`. Every number is invented (round, clearly fake): entry [i][j]
   of a table is base + 0.2*i + 0.1*j, bases differ per group and table (+0.01 each).
   Not a real process. */
library (test_mux2i) {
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
  cell (test_mux2i) {
    area : 10.0;
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "(!A0&!S) | (!A1&S)";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.21, 0.31, 0.41", \
                  "0.41, 0.51, 0.61", \
                  "0.61, 0.71, 0.81");
        }
        rise_transition (tmpl_3x3) {
          values ("0.22, 0.32, 0.42", \
                  "0.42, 0.52, 0.62", \
                  "0.62, 0.72, 0.82");
        }
        cell_fall (tmpl_3x3) {
          values ("0.23, 0.33, 0.43", \
                  "0.43, 0.53, 0.63", \
                  "0.63, 0.73, 0.83");
        }
        fall_transition (tmpl_3x3) {
          values ("0.24, 0.34, 0.44", \
                  "0.44, 0.54, 0.64", \
                  "0.64, 0.74, 0.84");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.25, 0.35, 0.45", \
                  "0.45, 0.55, 0.65", \
                  "0.65, 0.75, 0.85");
        }
        rise_transition (tmpl_3x3) {
          values ("0.26, 0.36, 0.46", \
                  "0.46, 0.56, 0.66", \
                  "0.66, 0.76, 0.86");
        }
        cell_fall (tmpl_3x3) {
          values ("0.27, 0.37, 0.47", \
                  "0.47, 0.57, 0.67", \
                  "0.67, 0.77, 0.87");
        }
        fall_transition (tmpl_3x3) {
          values ("0.28, 0.38, 0.48", \
                  "0.48, 0.58, 0.68", \
                  "0.68, 0.78, 0.88");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.29, 0.39, 0.49", \
                  "0.49, 0.59, 0.69", \
                  "0.69, 0.79, 0.89");
        }
        rise_transition (tmpl_3x3) {
          values ("0.30, 0.40, 0.50", \
                  "0.50, 0.60, 0.70", \
                  "0.70, 0.80, 0.90");
        }
        cell_fall (tmpl_3x3) {
          values ("0.31, 0.41, 0.51", \
                  "0.51, 0.61, 0.71", \
                  "0.71, 0.81, 0.91");
        }
        fall_transition (tmpl_3x3) {
          values ("0.32, 0.42, 0.52", \
                  "0.52, 0.62, 0.72", \
                  "0.72, 0.82, 0.92");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.33, 0.43, 0.53", \
                  "0.53, 0.63, 0.73", \
                  "0.73, 0.83, 0.93");
        }
        rise_transition (tmpl_3x3) {
          values ("0.34, 0.44, 0.54", \
                  "0.54, 0.64, 0.74", \
                  "0.74, 0.84, 0.94");
        }
        cell_fall (tmpl_3x3) {
          values ("0.35, 0.45, 0.55", \
                  "0.55, 0.65, 0.75", \
                  "0.75, 0.85, 0.95");
        }
        fall_transition (tmpl_3x3) {
          values ("0.36, 0.46, 0.56", \
                  "0.56, 0.66, 0.76", \
                  "0.76, 0.86, 0.96");
        }
      }
    }
  }
}
