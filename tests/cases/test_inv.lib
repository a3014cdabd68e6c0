/* Test library written for meltcalc's verify tests.
   ONE inverter; every number is invented (round, clearly fake) so values
   read back through OpenSTA can be worked out in the tests. Not a real process. */
library (test_inv) {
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
  cell (test_inv) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
      rise_capacitance : 0.003;
      fall_capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.10, 0.20, 0.50", \
                  "0.14, 0.26, 0.60", \
                  "0.22, 0.38, 0.80");
        }
        rise_transition (tmpl_3x3) {
          values ("0.05, 0.25, 0.95", \
                  "0.09, 0.29, 1.00", \
                  "0.20, 0.40, 1.10");
        }
        cell_fall (tmpl_3x3) {
          values ("0.08, 0.16, 0.40", \
                  "0.12, 0.22, 0.50", \
                  "0.20, 0.34, 0.70");
        }
        fall_transition (tmpl_3x3) {
          values ("0.04, 0.20, 0.80", \
                  "0.08, 0.24, 0.85", \
                  "0.18, 0.34, 0.95");
        }
      }
    }
  }
}
