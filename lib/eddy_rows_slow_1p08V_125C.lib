/* Written by eddy_rows/liberty.py from the cells' LEF and ngspice runs on their extracted netlists. Do not edit. */
library (eddy_rows_slow_1p08V_125C) {
  comment : "eddy-rows dual-rail domino row library for IHP SG13G2";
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
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (eddy_rows_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : eddy_rows_slow_1p08V_125C;
  cell (tap_1) {
    area : 2.8224;
    dont_use : true;
    dont_touch : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (fill_1) {
    area : 1.4112;
    dont_use : true;
    dont_touch : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (inv_1) {
    area : 4.2336;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00228119;
      rise_capacitance : 0.00228111;
      fall_capacitance : 0.00228119;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
    }
  }
  cell (pp_and_st) {
    area : 7.056;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (X) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00225313;
      rise_capacitance : 0.00225307;
      fall_capacitance : 0.00225313;
    }
    pin (Y) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00228163;
      rise_capacitance : 0.00228163;
      fall_capacitance : 0.00223981;
    }
    pin (P_T) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "X & Y";
    }
    pin (P_F) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(X & Y)";
    }
  }
  cell (csa_carry_dr) {
    area : 25.4016;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00268045;
      rise_capacitance : 0.00268045;
      fall_capacitance : 0.00185077;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00268047;
      rise_capacitance : 0.00268047;
      fall_capacitance : 0.00185077;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00237061;
      rise_capacitance : 0.00237061;
      fall_capacitance : 0.00182823;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00237061;
      rise_capacitance : 0.00237061;
      fall_capacitance : 0.00182823;
    }
    pin (C_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00165174;
      rise_capacitance : 0.00165174;
      fall_capacitance : 0.0010478;
    }
    pin (C_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00165174;
      rise_capacitance : 0.00165174;
      fall_capacitance : 0.0010478;
    }
    pin (PE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00403864;
      rise_capacitance : 0.00403864;
      fall_capacitance : 0.00391609;
    }
    pin (CO_T) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "PE & (A_T&B_T | C_T&(A_T|B_T))";
    }
    pin (CO_F) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "PE & (A_F&B_F | C_F&(A_F|B_F))";
    }
  }
  cell (csa_sum_dr) {
    area : 29.6352;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00270301;
      rise_capacitance : 0.00270301;
      fall_capacitance : 0.00202779;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0023057;
      rise_capacitance : 0.0023057;
      fall_capacitance : 0.00177976;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00252327;
      rise_capacitance : 0.00252327;
      fall_capacitance : 0.00187325;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0022963;
      rise_capacitance : 0.0022963;
      fall_capacitance : 0.00175483;
    }
    pin (C_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00151251;
      rise_capacitance : 0.00151251;
      fall_capacitance : 0.000924756;
    }
    pin (C_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00175069;
      rise_capacitance : 0.00175069;
      fall_capacitance : 0.00110716;
    }
    pin (PE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00501374;
      rise_capacitance : 0.00501374;
      fall_capacitance : 0.00494326;
    }
    pin (S_T) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "PE & (A_T&B_F&C_F | A_F&B_T&C_F | A_F&B_F&C_T | A_T&B_T&C_T)";
    }
    pin (S_F) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "PE & (A_F&B_F&C_F | A_T&B_T&C_F | A_T&B_F&C_T | A_F&B_T&C_T)";
    }
  }
  cell (pp_and_dr) {
    area : 14.112;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (X_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00136058;
      rise_capacitance : 0.00136058;
      fall_capacitance : 0.000848994;
    }
    pin (X_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00142277;
      rise_capacitance : 0.00142277;
      fall_capacitance : 0.000901387;
    }
    pin (Y_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00130962;
      rise_capacitance : 0.00130962;
      fall_capacitance : 0.000890361;
    }
    pin (Y_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00146462;
      rise_capacitance : 0.00146462;
      fall_capacitance : 0.000933861;
    }
    pin (PE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00252789;
      rise_capacitance : 0.00252789;
      fall_capacitance : 0.00247831;
    }
    pin (P_T) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "PE & X_T & Y_T";
    }
    pin (P_F) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "PE & (X_F | Y_F)";
    }
  }
  cell (csa_bit_dr) {
    area : 52.2144;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (P_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00108613;
      rise_capacitance : 0.00100222;
      fall_capacitance : 0.00108613;
    }
    pin (P_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0011415;
      rise_capacitance : 0.00105074;
      fall_capacitance : 0.0011415;
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00244781;
      rise_capacitance : 0.00244781;
      fall_capacitance : 0.00242118;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00217214;
      rise_capacitance : 0.00217214;
      fall_capacitance : 0.00213904;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00251991;
      rise_capacitance : 0.00245887;
      fall_capacitance : 0.00251991;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00244681;
      rise_capacitance : 0.00239787;
      fall_capacitance : 0.00244681;
    }
    pin (PE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00648771;
      rise_capacitance : 0.00648771;
      fall_capacitance : 0.00628999;
    }
    pin (S_T) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(PE & (P_F&A_F&B_F | P_F&A_T&B_T | P_T&A_F&B_T | P_T&A_T&B_F))";
    }
    pin (S_F) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(PE & (P_T&A_F&B_F | P_F&A_T&B_F | P_F&A_F&B_T | P_T&A_T&B_T))";
    }
    pin (CO_T) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(PE & (A_F&B_F | P_F&(A_F|B_F)))";
    }
    pin (CO_F) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(PE & (A_T&B_T | P_T&(A_T|B_T)))";
    }
  }
  cell (csa_bit_ip_dr) {
    area : 57.8592;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (P_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00107875;
      rise_capacitance : 0.000998981;
      fall_capacitance : 0.00107875;
    }
    pin (P_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00113458;
      rise_capacitance : 0.00105032;
      fall_capacitance : 0.00113458;
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0023459;
      rise_capacitance : 0.00231944;
      fall_capacitance : 0.0023459;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00207085;
      rise_capacitance : 0.00203327;
      fall_capacitance : 0.00207085;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00264105;
      rise_capacitance : 0.00264105;
      fall_capacitance : 0.00263656;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0023849;
      rise_capacitance : 0.0023849;
      fall_capacitance : 0.00237657;
    }
    pin (PE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00830236;
      rise_capacitance : 0.00830236;
      fall_capacitance : 0.00810117;
    }
    pin (S_T) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(PE & (P_F&A_F&B_F | P_F&A_T&B_T | P_T&A_F&B_T | P_T&A_T&B_F))";
    }
    pin (S_F) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(PE & (P_T&A_F&B_F | P_F&A_T&B_F | P_F&A_F&B_T | P_T&A_T&B_T))";
    }
    pin (CO_T) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(PE & (A_F&B_F | P_F&(A_F|B_F)))";
    }
    pin (CO_F) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(PE & (A_T&B_T | P_T&(A_T|B_T)))";
    }
  }
}
