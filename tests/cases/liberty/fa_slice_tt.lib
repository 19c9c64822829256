library (fastcarry_slice_case_tt) {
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
  cell (fa_slice) {
    area : 80.8704;
    cell_leakage_power : 310.5;
    leakage_power () {
      value : 290.0;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 331.0;
      when : "A&B&CI";
    }
    pin (S) {
      direction : "output";
      function : "A^B^CI";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&!CI|B&CI";
        cell_rise (delay_3x3) {
          values ( \
            "0.1010, 0.1310, 0.1610", \
            "0.1510, 0.1810, 0.2110", \
            "0.2010, 0.2310, 0.2610" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0610, 0.0910, 0.1210", \
            "0.1110, 0.1410, 0.1710", \
            "0.1610, 0.1910, 0.2210" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0940, 0.1240, 0.1540", \
            "0.1440, 0.1740, 0.2040", \
            "0.1940, 0.2240, 0.2540" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0540, 0.0840, 0.1140", \
            "0.1040, 0.1340, 0.1640", \
            "0.1540, 0.1840, 0.2140" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B&CI|B&!CI";
        cell_rise (delay_3x3) {
          values ( \
            "0.0970, 0.1270, 0.1570", \
            "0.1470, 0.1770, 0.2070", \
            "0.1970, 0.2270, 0.2570" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0570, 0.0870, 0.1170", \
            "0.1070, 0.1370, 0.1670", \
            "0.1570, 0.1870, 0.2170" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.1080, 0.1380, 0.1680", \
            "0.1580, 0.1880, 0.2180", \
            "0.2080, 0.2380, 0.2680" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0680, 0.0980, 0.1280", \
            "0.1180, 0.1480, 0.1780", \
            "0.1680, 0.1980, 0.2280" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&!CI|A&CI";
        cell_rise (delay_3x3) {
          values ( \
            "0.1110, 0.1410, 0.1710", \
            "0.1610, 0.1910, 0.2210", \
            "0.2110, 0.2410, 0.2710" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0710, 0.1010, 0.1310", \
            "0.1210, 0.1510, 0.1810", \
            "0.1710, 0.2010, 0.2310" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.1020, 0.1320, 0.1620", \
            "0.1520, 0.1820, 0.2120", \
            "0.2020, 0.2320, 0.2620" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0620, 0.0920, 0.1220", \
            "0.1120, 0.1420, 0.1720", \
            "0.1620, 0.1920, 0.2220" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A&CI|A&!CI";
        cell_rise (delay_3x3) {
          values ( \
            "0.1060, 0.1360, 0.1660", \
            "0.1560, 0.1860, 0.2160", \
            "0.2060, 0.2360, 0.2660" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0660, 0.0960, 0.1260", \
            "0.1160, 0.1460, 0.1760", \
            "0.1660, 0.1960, 0.2260" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.1130, 0.1430, 0.1730", \
            "0.1630, 0.1930, 0.2230", \
            "0.2130, 0.2430, 0.2730" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0730, 0.1030, 0.1330", \
            "0.1230, 0.1530, 0.1830", \
            "0.1730, 0.2030, 0.2330" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&!B|A&B";
        cell_rise (delay_3x3) {
          values ( \
            "0.0830, 0.1130, 0.1430", \
            "0.1330, 0.1630, 0.1930", \
            "0.1830, 0.2130, 0.2430" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0430, 0.0730, 0.1030", \
            "0.0930, 0.1230, 0.1530", \
            "0.1430, 0.1730, 0.2030" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0790, 0.1090, 0.1390", \
            "0.1290, 0.1590, 0.1890", \
            "0.1790, 0.2090, 0.2390" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0390, 0.0690, 0.0990", \
            "0.0890, 0.1190, 0.1490", \
            "0.1390, 0.1690, 0.1990" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A&B|A&!B";
        cell_rise (delay_3x3) {
          values ( \
            "0.0870, 0.1170, 0.1470", \
            "0.1370, 0.1670, 0.1970", \
            "0.1870, 0.2170, 0.2470" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0470, 0.0770, 0.1070", \
            "0.0970, 0.1270, 0.1570", \
            "0.1470, 0.1770, 0.2070" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0760, 0.1060, 0.1360", \
            "0.1260, 0.1560, 0.1860", \
            "0.1760, 0.2060, 0.2360" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0360, 0.0660, 0.0960", \
            "0.0860, 0.1160, 0.1460", \
            "0.1360, 0.1660, 0.1960" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&CI|B&!CI";
        rise_power (energy_3x3) {
          values ( \
            "0.0021, 0.0321, 0.0621", \
            "0.0521, 0.0821, 0.1121", \
            "0.1021, 0.1321, 0.1621" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.0017, 0.0317, 0.0617", \
            "0.0517, 0.0817, 0.1117", \
            "0.1017, 0.1317, 0.1617" \
          );
        }
      }
    }
    pin (CO) {
      direction : "output";
      function : "(A&B)|(A&CI)|(B&CI)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.1210, 0.1510, 0.1810", \
            "0.1710, 0.2010, 0.2310", \
            "0.2210, 0.2510, 0.2810" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0810, 0.1110, 0.1410", \
            "0.1310, 0.1610, 0.1910", \
            "0.1810, 0.2110, 0.2410" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.1170, 0.1470, 0.1770", \
            "0.1670, 0.1970, 0.2270", \
            "0.2170, 0.2470, 0.2770" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0770, 0.1070, 0.1370", \
            "0.1270, 0.1570, 0.1870", \
            "0.1770, 0.2070, 0.2370" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.1190, 0.1490, 0.1790", \
            "0.1690, 0.1990, 0.2290", \
            "0.2190, 0.2490, 0.2790" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0790, 0.1090, 0.1390", \
            "0.1290, 0.1590, 0.1890", \
            "0.1790, 0.2090, 0.2390" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.1240, 0.1540, 0.1840", \
            "0.1740, 0.2040, 0.2340", \
            "0.2240, 0.2540, 0.2840" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0840, 0.1140, 0.1440", \
            "0.1340, 0.1640, 0.1940", \
            "0.1840, 0.2140, 0.2440" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0710, 0.1010, 0.1310", \
            "0.1210, 0.1510, 0.1810", \
            "0.1710, 0.2010, 0.2310" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0310, 0.0610, 0.0910", \
            "0.0810, 0.1110, 0.1410", \
            "0.1310, 0.1610, 0.1910" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0680, 0.0980, 0.1280", \
            "0.1180, 0.1480, 0.1780", \
            "0.1680, 0.1980, 0.2280" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0280, 0.0580, 0.0880", \
            "0.0780, 0.1080, 0.1380", \
            "0.1280, 0.1580, 0.1880" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0041;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0038;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.033;
    }
  }
  /* only its CI, which must not set the load while fa_slice is here */
  cell (carry_direct_x1) {
    area : 12.7008;
    pin (CI) {
      direction : "input";
      capacitance : 0.009;
    }
  }
}
