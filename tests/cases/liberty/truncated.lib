/* reader test case
   with a comment over two lines */
library (reader_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  voltage_unit : "1V";
  comment : "a string with spaces, commas; and a colon: here";
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  define (stage, pin, string);
  default_operating_conditions : typ_reader;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6, 174");
    index_2 ("1, 23.4");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 23.4");
    index_2 ("18.6, 96.6, 174");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("18.6, 96.6, 174");
  }
  cell (CASE_1) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    leakage_power () {
      when : "!A B";
      related_pg_pin : VDD;
      value : 1.5;
    }
    pin (A) {
      direction : input;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (energy_3) {
          values ("1.1, 1.2, 1.3");
        }
        fall_power (scalar) {
          values ("0.7");
        }
      }
