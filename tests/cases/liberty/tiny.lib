/* tiny.lib  hand-written case, a buffer and an inverter with 2 x 2 tables */
library (tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.05");
  }
  /* the inverter's tables are the buffer's, transposed */
  lu_table_template (load_first_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.05");
    index_2 ("0.1, 0.5");
  }
  cell (tiny_buf) {
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.10, 0.30", \
                  "0.20, 0.60");
        }
        rise_transition (delay_2x2) {
          values ("0.12, 0.20", \
                  "0.14, 0.30");
        }
        cell_fall (delay_2x2) {
          values ("0.08, 0.24", \
                  "0.16, 0.48");
        }
        fall_transition (delay_2x2) {
          values ("0.12, 0.20", \
                  "0.14, 0.30");
        }
      }
    }
  }
  cell (tiny_inv) {
    pin (A) {
      direction : input;
      capacitance : 0.03;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (load_first_2x2) {
          values ("0.10, 0.20", \
                  "0.30, 0.60");
        }
        rise_transition (load_first_2x2) {
          values ("0.12, 0.14", \
                  "0.20, 0.30");
        }
        cell_fall (load_first_2x2) {
          values ("0.08, 0.16", \
                  "0.24, 0.48");
        }
        fall_transition (load_first_2x2) {
          values ("0.12, 0.14", \
                  "0.20, 0.30");
        }
      }
    }
  }
}
