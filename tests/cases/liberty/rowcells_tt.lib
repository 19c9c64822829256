library (fastcarry_case_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typical;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.0234, 0.039");
  }
  /* oai21_x1 uses this one: load first */
  lu_table_template (delay_3x3_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.0234, 0.039");
    index_2 ("0.0186, 0.174, 0.6408");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.0234, 0.039");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.174, 0.6408");
  }
  cell (aoi21_x1) {
    area : 6.3504;
    cell_leakage_power : 95.5;
    leakage_power () {
      value : 80.5;
      when : "!A1&!A2&!B1";
    }
    leakage_power () {
      value : 120.25;
      when : "A1&A2&!B1";
    }
    leakage_power () {
      value : 101.0;
      when : "!A1&!A2&B1";
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0021;
      internal_power () {
        rise_power (passive_3) {
          values ( \
            "0.0002, 0.0004, 0.0010" \
          );
        }
        fall_power (passive_3) {
          values ( \
            "0.0001, 0.0003, 0.0009" \
          );
        }
      }
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0022;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : "output";
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0450, 0.0750, 0.1050", \
            "0.0950, 0.1250, 0.1550", \
            "0.1450, 0.1750, 0.2050" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0300, 0.0600, 0.0900", \
            "0.0800, 0.1100, 0.1400", \
            "0.1300, 0.1600, 0.1900" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0380, 0.0680, 0.0980", \
            "0.0880, 0.1180, 0.1480", \
            "0.1380, 0.1680, 0.1980" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0270, 0.0570, 0.0870", \
            "0.0770, 0.1070, 0.1370", \
            "0.1270, 0.1570, 0.1870" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0520, 0.0820, 0.1120", \
            "0.1020, 0.1320, 0.1620", \
            "0.1520, 0.1820, 0.2120" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0300, 0.0600, 0.0900", \
            "0.0800, 0.1100, 0.1400", \
            "0.1300, 0.1600, 0.1900" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0420, 0.0720, 0.1020", \
            "0.0920, 0.1220, 0.1520", \
            "0.1420, 0.1720, 0.2020" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0270, 0.0570, 0.0870", \
            "0.0770, 0.1070, 0.1370", \
            "0.1270, 0.1570, 0.1870" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0610, 0.0910, 0.1210", \
            "0.1110, 0.1410, 0.1710", \
            "0.1610, 0.1910, 0.2210" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0300, 0.0600, 0.0900", \
            "0.0800, 0.1100, 0.1400", \
            "0.1300, 0.1600, 0.1900" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0330, 0.0630, 0.0930", \
            "0.0830, 0.1130, 0.1430", \
            "0.1330, 0.1630, 0.1930" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0270, 0.0570, 0.0870", \
            "0.0770, 0.1070, 0.1370", \
            "0.1270, 0.1570, 0.1870" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_3x3) {
          values ( \
            "0.0040, 0.0041, 0.0042", \
            "0.0044, 0.0045, 0.0046", \
            "0.0048, 0.0049, 0.0050" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.0030, 0.0031, 0.0032", \
            "0.0034, 0.0035, 0.0036", \
            "0.0038, 0.0039, 0.0040" \
          );
        }
      }
    }
  }
  cell (oai21_x1) {
    area : 6.3504;
    cell_leakage_power : 90.0;
    leakage_power () {
      value : 85.0;
      when : "A1&A2&B1";
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0023;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0023;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!((A1|A2)&B1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_load_first) {
          values ( \
            "0.0560, 0.1060, 0.1560", \
            "0.0860, 0.1360, 0.1860", \
            "0.1160, 0.1660, 0.2160" \
          );
        }
        rise_transition (delay_3x3_load_first) {
          values ( \
            "0.0300, 0.0800, 0.1300", \
            "0.0600, 0.1100, 0.1600", \
            "0.0900, 0.1400, 0.1900" \
          );
        }
        cell_fall (delay_3x3_load_first) {
          values ( \
            "0.0350, 0.0850, 0.1350", \
            "0.0650, 0.1150, 0.1650", \
            "0.0950, 0.1450, 0.1950" \
          );
        }
        fall_transition (delay_3x3_load_first) {
          values ( \
            "0.0270, 0.0770, 0.1270", \
            "0.0570, 0.1070, 0.1570", \
            "0.0870, 0.1370, 0.1870" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_load_first) {
          values ( \
            "0.0590, 0.1090, 0.1590", \
            "0.0890, 0.1390, 0.1890", \
            "0.1190, 0.1690, 0.2190" \
          );
        }
        rise_transition (delay_3x3_load_first) {
          values ( \
            "0.0300, 0.0800, 0.1300", \
            "0.0600, 0.1100, 0.1600", \
            "0.0900, 0.1400, 0.1900" \
          );
        }
        cell_fall (delay_3x3_load_first) {
          values ( \
            "0.0370, 0.0870, 0.1370", \
            "0.0670, 0.1170, 0.1670", \
            "0.0970, 0.1470, 0.1970" \
          );
        }
        fall_transition (delay_3x3_load_first) {
          values ( \
            "0.0270, 0.0770, 0.1270", \
            "0.0570, 0.1070, 0.1570", \
            "0.0870, 0.1370, 0.1870" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_load_first) {
          values ( \
            "0.0480, 0.0980, 0.1480", \
            "0.0780, 0.1280, 0.1780", \
            "0.1080, 0.1580, 0.2080" \
          );
        }
        rise_transition (delay_3x3_load_first) {
          values ( \
            "0.0300, 0.0800, 0.1300", \
            "0.0600, 0.1100, 0.1600", \
            "0.0900, 0.1400, 0.1900" \
          );
        }
        cell_fall (delay_3x3_load_first) {
          values ( \
            "0.0400, 0.0900, 0.1400", \
            "0.0700, 0.1200, 0.1700", \
            "0.1000, 0.1500, 0.2000" \
          );
        }
        fall_transition (delay_3x3_load_first) {
          values ( \
            "0.0270, 0.0770, 0.1270", \
            "0.0570, 0.1070, 0.1570", \
            "0.0870, 0.1370, 0.1870" \
          );
        }
      }
    }
  }
  cell (carry_direct_x1) {
    area : 12.7008;
    cell_leakage_power : 180.0;
    leakage_power () {
      value : 150.0;
      when : "!A&!B&!CI";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.015;
    }
    pin (CO) {
      direction : "output";
      function : "((A&B)|(A&CI)|(B&CI))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        when : "B&!CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0900, 0.1200, 0.1500", \
            "0.1400, 0.1700, 0.2000", \
            "0.1900, 0.2200, 0.2500" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0300, 0.0600, 0.0900", \
            "0.0800, 0.1100, 0.1400", \
            "0.1300, 0.1600, 0.1900" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0800, 0.1100, 0.1400", \
            "0.1300, 0.1600, 0.1900", \
            "0.1800, 0.2100, 0.2400" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0270, 0.0570, 0.0870", \
            "0.0770, 0.1070, 0.1370", \
            "0.1270, 0.1570, 0.1870" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B&CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0850, 0.1150, 0.1450", \
            "0.1350, 0.1650, 0.1950", \
            "0.1850, 0.2150, 0.2450" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0300, 0.0600, 0.0900", \
            "0.0800, 0.1100, 0.1400", \
            "0.1300, 0.1600, 0.1900" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0870, 0.1170, 0.1470", \
            "0.1370, 0.1670, 0.1970", \
            "0.1870, 0.2170, 0.2470" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0270, 0.0570, 0.0870", \
            "0.0770, 0.1070, 0.1370", \
            "0.1270, 0.1570, 0.1870" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0880, 0.1180, 0.1480", \
            "0.1380, 0.1680, 0.1980", \
            "0.1880, 0.2180, 0.2480" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0300, 0.0600, 0.0900", \
            "0.0800, 0.1100, 0.1400", \
            "0.1300, 0.1600, 0.1900" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0910, 0.1210, 0.1510", \
            "0.1410, 0.1710, 0.2010", \
            "0.1910, 0.2210, 0.2510" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0270, 0.0570, 0.0870", \
            "0.0770, 0.1070, 0.1370", \
            "0.1270, 0.1570, 0.1870" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.012, 0.0234, 0.039");
          values ( \
            "0.0700, 0.1000, 0.1300", \
            "0.1200, 0.1500, 0.1800", \
            "0.1700, 0.2000, 0.2300" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0300, 0.0600, 0.0900", \
            "0.0800, 0.1100, 0.1400", \
            "0.1300, 0.1600, 0.1900" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0750, 0.1050, 0.1350", \
            "0.1250, 0.1550, 0.1850", \
            "0.1750, 0.2050, 0.2350" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0270, 0.0570, 0.0870", \
            "0.0770, 0.1070, 0.1370", \
            "0.1270, 0.1570, 0.1870" \
          );
        }
      }
    }
  }
}
