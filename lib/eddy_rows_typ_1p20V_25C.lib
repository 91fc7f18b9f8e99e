/* Written by eddy_rows/liberty.py from the cells' LEF and ngspice runs on their extracted netlists. Do not edit. */
library (eddy_rows_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (eddy_rows_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : eddy_rows_typ_1p20V_25C;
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
      capacitance : 0.00236676;
      rise_capacitance : 0.00236657;
      fall_capacitance : 0.00236676;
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
      capacitance : 0.00232739;
      rise_capacitance : 0.00232732;
      fall_capacitance : 0.00232739;
    }
    pin (Y) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00235907;
      rise_capacitance : 0.00235907;
      fall_capacitance : 0.00231533;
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
      capacitance : 0.00280648;
      rise_capacitance : 0.00280648;
      fall_capacitance : 0.0018704;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00280648;
      rise_capacitance : 0.00280648;
      fall_capacitance : 0.0018704;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00248221;
      rise_capacitance : 0.00248221;
      fall_capacitance : 0.00184181;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00248221;
      rise_capacitance : 0.00248221;
      fall_capacitance : 0.00184181;
    }
    pin (C_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00169927;
      rise_capacitance : 0.00169927;
      fall_capacitance : 0.00105698;
    }
    pin (C_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00169927;
      rise_capacitance : 0.00169927;
      fall_capacitance : 0.00105698;
    }
    pin (PE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00418403;
      rise_capacitance : 0.00418403;
      fall_capacitance : 0.00406383;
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
      capacitance : 0.00276965;
      rise_capacitance : 0.00276965;
      fall_capacitance : 0.00204459;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00236823;
      rise_capacitance : 0.00236823;
      fall_capacitance : 0.00179656;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00258033;
      rise_capacitance : 0.00258033;
      fall_capacitance : 0.00188993;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00235389;
      rise_capacitance : 0.00235389;
      fall_capacitance : 0.00177151;
    }
    pin (C_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00155917;
      rise_capacitance : 0.00155917;
      fall_capacitance : 0.000933008;
    }
    pin (C_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00179758;
      rise_capacitance : 0.00179758;
      fall_capacitance : 0.00111486;
    }
    pin (PE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00519375;
      rise_capacitance : 0.00519375;
      fall_capacitance : 0.00512209;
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
      capacitance : 0.00140828;
      rise_capacitance : 0.00140828;
      fall_capacitance : 0.0008596;
    }
    pin (X_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0014702;
      rise_capacitance : 0.0014702;
      fall_capacitance : 0.000910617;
    }
    pin (Y_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00135679;
      rise_capacitance : 0.00135679;
      fall_capacitance : 0.000895367;
    }
    pin (Y_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00151206;
      rise_capacitance : 0.00151206;
      fall_capacitance : 0.000943067;
    }
    pin (PE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00261803;
      rise_capacitance : 0.00261803;
      fall_capacitance : 0.00256832;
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
      capacitance : 0.00111519;
      rise_capacitance : 0.00101885;
      fall_capacitance : 0.00111519;
    }
    pin (P_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00116275;
      rise_capacitance : 0.00106074;
      fall_capacitance : 0.00116275;
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00248203;
      rise_capacitance : 0.00248203;
      fall_capacitance : 0.0024705;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00220606;
      rise_capacitance : 0.00220606;
      fall_capacitance : 0.0021867;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00258857;
      rise_capacitance : 0.00252281;
      fall_capacitance : 0.00258857;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00252241;
      rise_capacitance : 0.0024654;
      fall_capacitance : 0.00252241;
    }
    pin (PE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00671848;
      rise_capacitance : 0.00671848;
      fall_capacitance : 0.00652699;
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
      capacitance : 0.00111188;
      rise_capacitance : 0.00101046;
      fall_capacitance : 0.00111188;
    }
    pin (P_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00116341;
      rise_capacitance : 0.00106075;
      fall_capacitance : 0.00116341;
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00237114;
      rise_capacitance : 0.00234218;
      fall_capacitance : 0.00237114;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00209636;
      rise_capacitance : 0.00205455;
      fall_capacitance : 0.00209636;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00267918;
      rise_capacitance : 0.00267844;
      fall_capacitance : 0.00267918;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00242157;
      rise_capacitance : 0.00242157;
      fall_capacitance : 0.00241922;
    }
    pin (PE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00858833;
      rise_capacitance : 0.00858833;
      fall_capacitance : 0.00839775;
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
