/* datasheet test case: 2x2 tables whose grid lacks the stated point */
library (ifstack_typ_1p20V_25C) {
  comment : "IFSTACK interface cells, IHP SG13G2, corner typ_1p20V_25C (mos_tt, 25 C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 2.4);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_LS_STK_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 1.0");
    index_2 ("0.001, 0.02");
  }
  power_lut_template (energy_LS_STK_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 1.0");
    index_2 ("0.001, 0.02");
  }
  cell (TEMPLATE_DH) {
    area : 43.5456;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (LS_STK_1) {
    area : 130.6368;
    cell_leakage_power : 10660;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.22);
    output_voltage_range (2.16, 2.44);
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 200;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 10460;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 200;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 10460;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDD;
      capacitance : 0.00286;
      rise_capacitance : 0.00286;
      fall_capacitance : 0.00286;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VDD;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_LS_STK_1) {
          index_1 ("0.05, 1.0");
          index_2 ("0.001, 0.02");
          values ( \
            "0.75, 0.85", \
            "0.95, 1.05" \
          );
        }
        rise_transition (delay_LS_STK_1) {
          index_1 ("0.05, 1.0");
          index_2 ("0.001, 0.02");
          values ( \
            "0.1, 0.15", \
            "0.1, 0.15" \
          );
        }
        cell_fall (delay_LS_STK_1) {
          index_1 ("0.05, 1.0");
          index_2 ("0.001, 0.02");
          values ( \
            "1.0, 1.12", \
            "1.3, 1.4" \
          );
        }
        fall_transition (delay_LS_STK_1) {
          index_1 ("0.05, 1.0");
          index_2 ("0.001, 0.02");
          values ( \
            "0.08, 0.1", \
            "0.08, 0.1" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_LS_STK_1) {
          index_1 ("0.05, 1.0");
          index_2 ("0.001, 0.02");
          values ( \
            "0.05, 0.05", \
            "0.05, 0.05" \
          );
        }
        fall_power (energy_LS_STK_1) {
          index_1 ("0.05, 1.0");
          index_2 ("0.001, 0.02");
          values ( \
            "0.01, 0.01", \
            "0.01, 0.01" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_LS_STK_1) {
          index_1 ("0.05, 1.0");
          index_2 ("0.001, 0.02");
          values ( \
            "0.01, 0.01", \
            "0.01, 0.01" \
          );
        }
        fall_power (energy_LS_STK_1) {
          index_1 ("0.05, 1.0");
          index_2 ("0.001, 0.02");
          values ( \
            "0.01, 0.01", \
            "0.01, 0.01" \
          );
        }
      }
    }
  }
}
