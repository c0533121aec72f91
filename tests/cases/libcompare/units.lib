library (compare_units) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  voltage_unit : "1V";
  default_operating_conditions : typ_case;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6");
    index_2 ("1, 23.4");
  }
  cell (CASE_BUF) {
    area : 7.2576;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("50, 200", "100, 500"); }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_2x2) { values ("2, 2.1", "2.5, 2.6"); }
      }
    }
  }
}
