/* test case for tests/test_compare.py: written by hand in the form idras/liberty.py writes, 1ps and 1fF units */
library (mini_ours_lib) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  resistance_unit : "1kohm";
  leakage_power_unit : "1mW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions (tt_1p8V_25C) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : tt_1p8V_25C;
  voltage_map (VDD, 1.8);
  voltage_map (GND, 0);
  lu_table_template (dout_table) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 80");
    index_2 ("1, 30");
  }
  type (data) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
  cell (mini) {
    memory () {
      type : ram;
      address_width : 1;
      word_width : 2;
    }
    area : 1000.0000;
    pg_pin (vdd) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (gnd) {
      voltage_name : GND;
      pg_type : primary_ground;
    }
    bus (din0) {
      bus_type : data;
      direction : input;
      capacitance : 2.5;
      rise_capacitance : 2.5;
      fall_capacitance : 2.1;
      memory_write () {
        address : addr0;
        clocked_on : clk0;
      }
    }
    bus (dout0) {
      bus_type : data;
      direction : output;
      max_capacitance : 30;
      memory_read () {
        address : addr0;
      }
      timing () {
        related_pin : clk0;
        timing_type : falling_edge;
        cell_rise (dout_table) {
          index_1 ("5, 80");
          index_2 ("1, 30");
          values ( \
            "350, 430", \
            "380, 470" \
          );
        }
        rise_transition (dout_table) {
          index_1 ("5, 80");
          index_2 ("1, 30");
          values ( \
            "4, 20", \
            "6, 24" \
          );
        }
      }
      timing () {
        related_pin : clk0;
        timing_type : rising_edge;
        cell_fall (dout_table) {
          index_1 ("5, 80");
          index_2 ("1, 30");
          values ( \
            "150, 210", \
            "170, 240" \
          );
        }
        fall_transition (dout_table) {
          index_1 ("5, 80");
          index_2 ("1, 30");
          values ( \
            "3, 15", \
            "5, 19" \
          );
        }
      }
    }
    pin (csb0) {
      direction : input;
      capacitance : 3.1;
      rise_capacitance : 3.1;
      fall_capacitance : 2.9;
    }
    pin (csb1) {
      direction : input;
      capacitance : 3.0;
      rise_capacitance : 3.0;
      fall_capacitance : 2.8;
    }
    pin (clk0) {
      clock : true;
      direction : input;
      capacitance : 4.2;
      rise_capacitance : 4.2;
      fall_capacitance : 4.0;
      min_period : 2500;
      timing () {
        timing_type : min_pulse_width;
        related_pin : clk0;
        rise_constraint (scalar) { values ("1200"); }
        fall_constraint (scalar) { values ("1300"); }
      }
    }
  }
}
