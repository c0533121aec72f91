/* datasheet test case: the library format of tcl/char.tcl with 3x3 tables */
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
  voltage_map (VDDIO, 3.3);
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
      value : 240;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 9120;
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
            "0.584856, 0.64984, 0.747316", \
            "0.73107, 0.8123, 0.934145", \
            "0.950391, 1.05599, 1.21439" \
          );
        }
        rise_transition (delay_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.104832, 0.11648, 0.133952", \
            "0.13104, 0.1456, 0.16744", \
            "0.170352, 0.18928, 0.217672" \
          );
        }
        cell_fall (delay_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.736848, 0.81872, 0.941528", \
            "0.92106, 1.0234, 1.17691", \
            "1.19738, 1.33042, 1.52998" \
          );
        }
        fall_transition (delay_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.071064, 0.07896, 0.090804", \
            "0.08883, 0.0987, 0.113505", \
            "0.115479, 0.12831, 0.147557" \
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
            "0.036864, 0.04096, 0.047104", \
            "0.04608, 0.0512, 0.05888", \
            "0.059904, 0.06656, 0.076544" \
          );
        }
        fall_power (energy_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.008712, 0.00968, 0.011132", \
            "0.01089, 0.0121, 0.013915", \
            "0.014157, 0.01573, 0.0180895" \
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
            "0.006696, 0.00744, 0.008556", \
            "0.00837, 0.0093, 0.010695", \
            "0.010881, 0.01209, 0.0139035" \
          );
        }
        fall_power (energy_LS_STK_1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.007704, 0.00856, 0.009844", \
            "0.00963, 0.0107, 0.012305", \
            "0.012519, 0.01391, 0.0159965" \
          );
        }
      }
    }
  }
  cell (LS_UP_HV_1) {
    area : 72.576;
    cell_leakage_power : 9900;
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
      value : 9900;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDIO;
      value : 9900;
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
