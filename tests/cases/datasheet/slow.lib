/* datasheet test case: the library format of tcl/char.tcl with 3x3 tables */
library (ifstack_slow_1p08V_125C) {
  comment : "IFSTACK interface cells, IHP SG13G2, corner slow_1p08V_125C (mos_ss, 125 C)";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 2.16);
  voltage_map (VDDIO, 3);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_LS_STK_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  power_lut_template (energy_LS_STK_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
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
      value : 5400;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 151200;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 6480;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 140400;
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
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.88884, 0.9876, 1.13574", \
            "1.11105, 1.2345, 1.41967", \
            "1.44436, 1.60485, 1.84558" \
          );
        }
        rise_transition (delay_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.159192, 0.17688, 0.203412", \
            "0.19899, 0.2211, 0.254265", \
            "0.258687, 0.28743, 0.330545" \
          );
        }
        cell_fall (delay_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "1.1111, 1.23456, 1.41974", \
            "1.38888, 1.5432, 1.77468", \
            "1.80554, 2.00616, 2.30708" \
          );
        }
        fall_transition (delay_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.108216, 0.12024, 0.138276", \
            "0.13527, 0.1503, 0.172845", \
            "0.175851, 0.19539, 0.224698" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.031896, 0.03544, 0.040756", \
            "0.03987, 0.0443, 0.050945", \
            "0.051831, 0.05759, 0.0662285" \
          );
        }
        fall_power (energy_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.00756, 0.0084, 0.00966", \
            "0.00945, 0.0105, 0.012075", \
            "0.012285, 0.01365, 0.0156975" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.005832, 0.00648, 0.007452", \
            "0.00729, 0.0081, 0.009315", \
            "0.009477, 0.01053, 0.0121095" \
          );
        }
        fall_power (energy_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.006624, 0.00736, 0.008464", \
            "0.00828, 0.0092, 0.01058", \
            "0.010764, 0.01196, 0.013754" \
          );
        }
      }
    }
  }
  cell (LS_UP_HV_1) {
    area : 72.576;
    cell_leakage_power : 8100;
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDIO) {
      pg_type : primary_power;
      voltage_name : VDDIO;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDIO;
      value : 8100;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDIO;
      value : 8100;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDD;
      capacitance : 0.0117;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDIO;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
    }
  }
}
