library (compare_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_operating_conditions : typ_case;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (CASE_BUF) {
    area : 7.2576;
    cell_leakage_power : 150;
    leakage_power () { related_pg_pin : VDD; value : 150; }
    pin (A) { direction : input; capacitance : 0.0028; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { index_2 ("0.001, 0.03"); values ("0.05, 0.2", "0.1, 0.5"); }
        rise_transition (delay_2x2) { values ("0.03, 0.3", "0.07, 0.6"); }
        cell_fall (delay_2x2) { values ("0.06, 0.21", "0.11, 0.51"); }
        fall_transition (delay_2x2) { values ("0.02, 0.25", "0.08, 0.55"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_2x2) { values ("0.004, 0.0041", "0.0045, 0.0046"); }
        fall_power (energy_2x2) { values ("0.002, 0.0021", "0.0025, 0.0026"); }
      }
    }
  }
  cell (CASE_TIE) {
    area : 3.6288;
    cell_leakage_power : 0;
    leakage_power () { related_pg_pin : VDD; value : 0; }
  }
}
