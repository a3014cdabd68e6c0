/* Test library written for meltcalc's netlist tests: test_inv and test_nand3 as in
   test_inv.lib and test_nand3.lib, but every table carries its own index_1 and index_2 (the
   reader does not take indices from templates). Every number is invented: entry [i][j] of a
   table is base + 0.2*i + 0.1*j. Not a real process. */
library (hier_cells) {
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
  lu_table_template (tmpl_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.5");
    index_2 ("0.01, 0.2");
  }
  cell (test_inv) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0015;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.10, 0.20", \
                  "0.30, 0.40");
        }
        rise_transition (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.11, 0.21", \
                  "0.31, 0.41");
        }
        cell_fall (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.12, 0.22", \
                  "0.32, 0.42");
        }
        fall_transition (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.13, 0.23", \
                  "0.33, 0.43");
        }
      }
    }
  }
  cell (test_nand3) {
    area : 6.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0015;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.0035;
      fall_capacitance : 0.0025;
    }
    pin (C) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.0045;
      fall_capacitance : 0.0035;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C)";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.10, 0.20", \
                  "0.30, 0.40");
        }
        rise_transition (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.11, 0.21", \
                  "0.31, 0.41");
        }
        cell_fall (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.12, 0.22", \
                  "0.32, 0.42");
        }
        fall_transition (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.13, 0.23", \
                  "0.33, 0.43");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.15, 0.25", \
                  "0.35, 0.45");
        }
        rise_transition (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.16, 0.26", \
                  "0.36, 0.46");
        }
        cell_fall (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.17, 0.27", \
                  "0.37, 0.47");
        }
        fall_transition (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.18, 0.28", \
                  "0.38, 0.48");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.20, 0.30", \
                  "0.40, 0.50");
        }
        rise_transition (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.21, 0.31", \
                  "0.41, 0.51");
        }
        cell_fall (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.22, 0.32", \
                  "0.42, 0.52");
        }
        fall_transition (tmpl_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ("0.23, 0.33", \
                  "0.43, 0.53");
        }
      }
    }
  }
}
