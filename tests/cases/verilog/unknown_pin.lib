/* verilog test case: the inverter function reads a pin that the cell lacks */
library (verilog_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 2.4);
  voltage_map (VSS, 0);
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.0234, 0.039");
  }
  cell (TEMPLATE_DH) {
    area : 43.5456;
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VDD;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x2) {
          values ( \
            "0.64984, 0.73107", \
            "0.8123, 0.89353", \
            "1.05599, 1.13722" \
          );
        }
        rise_transition (delay_3x2) {
          values ( \
            "0.04, 0.045", \
            "0.05, 0.055", \
            "0.065, 0.07" \
          );
        }
        cell_fall (delay_3x2) {
          values ( \
            "0.81872, 0.92106", \
            "1.0234, 1.12574", \
            "1.33042, 1.43276" \
          );
        }
        fall_transition (delay_3x2) {
          values ( \
            "0.032, 0.036", \
            "0.04, 0.044", \
            "0.052, 0.056" \
          );
        }
      }
    }
  }
  cell (INV_CASE) {
    area : 7.2576;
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A + Q";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x2) {
          values ( \
            "0.03648, 0.04104", \
            "0.0456, 0.05016", \
            "0.05928, 0.06384" \
          );
        }
        rise_transition (delay_3x2) {
          values ( \
            "0.04, 0.045", \
            "0.05, 0.055", \
            "0.065, 0.07" \
          );
        }
        cell_fall (delay_3x2) {
          values ( \
            "0.02568, 0.02889", \
            "0.0321, 0.03531", \
            "0.04173, 0.04494" \
          );
        }
        fall_transition (delay_3x2) {
          values ( \
            "0.032, 0.036", \
            "0.04, 0.044", \
            "0.052, 0.056" \
          );
        }
      }
    }
  }
  cell (TRISTATE_CASE) {
    area : 14.5152;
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
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "A^B C";
      three_state : "EN'";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x2) {
          values ( \
            "0.088, 0.099", \
            "0.11, 0.121", \
            "0.143, 0.154" \
          );
        }
        rise_transition (delay_3x2) {
          values ( \
            "0.04, 0.045", \
            "0.05, 0.055", \
            "0.065, 0.07" \
          );
        }
        cell_fall (delay_3x2) {
          values ( \
            "0.096, 0.108", \
            "0.12, 0.132", \
            "0.156, 0.168" \
          );
        }
        fall_transition (delay_3x2) {
          values ( \
            "0.032, 0.036", \
            "0.04, 0.044", \
            "0.052, 0.056" \
          );
        }
      }
      timing () {
        related_pin : "B C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x2) {
          values ( \
            "0.104, 0.117", \
            "0.13, 0.143", \
            "0.169, 0.182" \
          );
        }
        rise_transition (delay_3x2) {
          values ( \
            "0.04, 0.045", \
            "0.05, 0.055", \
            "0.065, 0.07" \
          );
        }
        cell_fall (delay_3x2) {
          values ( \
            "0.112, 0.126", \
            "0.14, 0.154", \
            "0.182, 0.196" \
          );
        }
        fall_transition (delay_3x2) {
          values ( \
            "0.032, 0.036", \
            "0.04, 0.044", \
            "0.052, 0.056" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x2) {
          values ( \
            "0.168, 0.189", \
            "0.21, 0.231", \
            "0.273, 0.294" \
          );
        }
        rise_transition (delay_3x2) {
          values ( \
            "0.04, 0.045", \
            "0.05, 0.055", \
            "0.065, 0.07" \
          );
        }
        cell_fall (delay_3x2) {
          values ( \
            "0.176, 0.198", \
            "0.22, 0.242", \
            "0.286, 0.308" \
          );
        }
        fall_transition (delay_3x2) {
          values ( \
            "0.032, 0.036", \
            "0.04, 0.044", \
            "0.052, 0.056" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x2) {
          values ( \
            "0.248, 0.279", \
            "0.31, 0.341", \
            "0.403, 0.434" \
          );
        }
        rise_transition (delay_3x2) {
          values ( \
            "0.04, 0.045", \
            "0.05, 0.055", \
            "0.065, 0.07" \
          );
        }
        cell_fall (delay_3x2) {
          values ( \
            "0.256, 0.288", \
            "0.32, 0.352", \
            "0.416, 0.448" \
          );
        }
        fall_transition (delay_3x2) {
          values ( \
            "0.032, 0.036", \
            "0.04, 0.044", \
            "0.052, 0.056" \
          );
        }
      }
    }
  }
}
