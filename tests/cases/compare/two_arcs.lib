library (compare_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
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
  cell (a_slow) {
    area : 4.0;
    cell_leakage_power : 50.0;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.25");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.2");
        }
        rise_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.25");
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.15");
        }
        rise_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.1");
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.15");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.004");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.004");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.002");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.002");
        }
      }
    }
  }
  cell (b_slow) {
    area : 4.0;
    cell_leakage_power : 50.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.15");
        }
        rise_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.1");
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.15");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.25");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.2");
        }
        rise_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.25");
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.2");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.002");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.002");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.004");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.004");
        }
      }
    }
  }
  cell (no_cap) {
    area : 4.0;
    cell_leakage_power : 50.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.15");
        }
        rise_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.1");
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.15");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.25");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.2");
        }
        rise_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.25");
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.2");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.002");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.002");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.004");
        }
        fall_power (energy_2x2) {
          values ("0.001, 0.001", "0.001, 0.004");
        }
      }
    }
  }
}
