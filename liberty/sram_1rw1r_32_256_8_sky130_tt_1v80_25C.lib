/* made by: idras liberty; sram_1rw1r_32_256_8_sky130 at tt, 1.8 V and 25 C with the sensing window 1027.09 ps from the statistics at tt, 1.8 V and 27 C; delay_chain port 0 5 stages and 0.400 fF; port 1 1 stage and 19.413 fF; from models/tt_1v80_25C/macro.csv, models/tt_1v80_25C/arcs.csv, models/tt_1v80_25C/cycle.csv, models/tt_1v80_25C/pins.csv, models/tt_1v80_25C/constraints.csv; models the kit's SPICE netlist, without wiring capacitance; nominal ngspice runs of the reduced macro, whose dout0[1..31] and dout1[1..31] are unconnected, so each bus carries bit 0's figures */
library (sram_1rw1r_32_256_8_sky130_tt_1v80_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  resistance_unit : "1kohm";
  leakage_power_unit : "1mW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pF);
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
  operating_conditions (tt_1v80_25C) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : tt_1v80_25C;
  voltage_map (VDD, 1.8);
  voltage_map (GND, 0);
  lu_table_template (dout_table) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.00125, 0.005, 0.04, 0.2, 0.6, 1.6");
    index_2 ("0.001678, 0.004284, 0.00689, 0.02756, 0.04134, 0.05512");
  }
  lu_table_template (constraint_table) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.00125, 0.2, 1.6");
    index_2 ("0.00125, 1.6");
  }
  type (data) {
    base_type : array;
    data_type : bit;
    bit_width : 32;
    bit_from : 31;
    bit_to : 0;
    downto : true;
  }
  type (addr) {
    base_type : array;
    data_type : bit;
    bit_width : 8;
    bit_from : 7;
    bit_to : 0;
    downto : true;
  }
  type (wmask) {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
    downto : true;
  }
  cell (sram_1rw1r_32_256_8_sky130) {
    memory () {
      type : ram;
      address_width : 8;
      word_width : 32;
    }
    interface_timing : true;
    dont_use : true;
    dont_touch : true;
    map_only : true;
    area : 167998.5528;
    bus (din0) {
      bus_type : data;
      direction : input;
      capacitance : 0.00472929;
      rise_capacitance : 0.00472929;
      fall_capacitance : 0.00472077;
      memory_write () {
        address : addr0;
        clocked_on : clk0;
      }
      timing () {
        related_pin : clk0;
        timing_type : setup_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-1.944, -1.88", \
            "-1.976, -1.912", \
            "-2.04, -1.976"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-1.584, -1.376", \
            "-1.616, -1.408", \
            "-1.68, -1.472"
          );
        }
      }
      timing () {
        related_pin : clk0;
        timing_type : hold_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "1.96, 1.88", \
            "1.992, 1.928", \
            "2.056, 1.992"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "1.608, 1.384", \
            "1.64, 1.424", \
            "1.704, 1.488"
          );
        }
      }
    }
    bus (addr0) {
      bus_type : addr;
      direction : input;
      capacitance : 0.00472929;
      rise_capacitance : 0.00472929;
      fall_capacitance : 0.00472077;
      timing () {
        related_pin : clk0;
        timing_type : setup_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-1.944, -1.864", \
            "-1.976, -1.912", \
            "-2.04, -1.976"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-1.584, -1.376", \
            "-1.616, -1.408", \
            "-1.68, -1.472"
          );
        }
      }
      timing () {
        related_pin : clk0;
        timing_type : hold_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "1.96, 1.88", \
            "1.992, 1.928", \
            "2.056, 1.992"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "1.592, 1.384", \
            "1.64, 1.416", \
            "1.704, 1.48"
          );
        }
      }
    }
    bus (addr1) {
      bus_type : addr;
      direction : input;
      capacitance : 0.00472901;
      rise_capacitance : 0.00472901;
      fall_capacitance : 0.00472168;
      timing () {
        related_pin : clk1;
        timing_type : setup_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-0.48, -0.372", \
            "-0.516, -0.408", \
            "-0.58, -0.468"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 0.800625, 1.6");
          values ( \
            "-0.294, -0.187, -0.13", \
            "-0.33, -0.222295, -0.166", \
            "-0.394, -0.286, -0.23"
          );
        }
      }
      timing () {
        related_pin : clk1;
        timing_type : hold_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "0.484, 0.374", \
            "0.52, 0.41", \
            "0.584, 0.474"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 0.800625, 1.6");
          values ( \
            "0.296, 0.1885, 0.131", \
            "0.332, 0.223795, 0.167", \
            "0.396, 0.2875, 0.231"
          );
        }
      }
    }
    pin (csb0) {
      direction : input;
      capacitance : 0.00472929;
      rise_capacitance : 0.00472929;
      fall_capacitance : 0.00472077;
      timing () {
        related_pin : clk0;
        timing_type : setup_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-1.96, -1.88", \
            "-1.992, -1.912", \
            "-2.056, -1.976"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-1.584, -1.368", \
            "-1.616, -1.408", \
            "-1.68, -1.472"
          );
        }
      }
      timing () {
        related_pin : clk0;
        timing_type : hold_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "1.976, 1.896", \
            "2.008, 1.928", \
            "2.072, 1.992"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "1.592, 1.376", \
            "1.624, 1.416", \
            "1.688, 1.48"
          );
        }
      }
    }
    pin (csb1) {
      direction : input;
      capacitance : 0.00472901;
      rise_capacitance : 0.00472901;
      fall_capacitance : 0.00472168;
      timing () {
        related_pin : clk1;
        timing_type : setup_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-0.484, -0.374", \
            "-0.52, -0.41", \
            "-0.584, -0.474"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 0.400938, 0.800625, 1.6");
          values ( \
            "-0.29, -0.2205, -0.183, -0.126", \
            "-0.326, -0.256544, -0.218295, -0.162", \
            "-0.39, -0.32, -0.282, -0.226"
          );
        }
      }
      timing () {
        related_pin : clk1;
        timing_type : hold_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "0.488, 0.376", \
            "0.524, 0.412", \
            "0.588, 0.476"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 0.800625, 1.6");
          values ( \
            "0.292, 0.1845, 0.127", \
            "0.328, 0.219795, 0.163", \
            "0.392, 0.2835, 0.227"
          );
        }
      }
    }
    pin (web0) {
      direction : input;
      capacitance : 0.00472929;
      rise_capacitance : 0.00472929;
      fall_capacitance : 0.00472077;
      timing () {
        related_pin : clk0;
        timing_type : setup_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-1.944, -1.864", \
            "-1.976, -1.912", \
            "-2.04, -1.976"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-1.584, -1.376", \
            "-1.616, -1.408", \
            "-1.68, -1.472"
          );
        }
      }
      timing () {
        related_pin : clk0;
        timing_type : hold_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "1.96, 1.88", \
            "1.992, 1.928", \
            "2.056, 1.992"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "1.592, 1.384", \
            "1.64, 1.416", \
            "1.704, 1.48"
          );
        }
      }
    }
    pin (clk0) {
      clock : true;
      direction : input;
      capacitance : 0.00182589;
      rise_capacitance : 0.00182589;
      fall_capacitance : 0.00182494;
      min_period : 5.65625;
      timing () {
        timing_type : min_pulse_width;
        related_pin : clk0;
        rise_constraint (scalar) { values ("2.82812"); }
        fall_constraint (scalar) { values ("1.49219"); }
      }
    }
    pin (clk1) {
      clock : true;
      direction : input;
      capacitance : 0.00182589;
      rise_capacitance : 0.00182589;
      fall_capacitance : 0.00182494;
      min_period : 5.09375;
      timing () {
        timing_type : min_pulse_width;
        related_pin : clk1;
        rise_constraint (scalar) { values ("1.16406"); }
        fall_constraint (scalar) { values ("2.54688"); }
      }
    }
    bus (wmask0) {
      bus_type : wmask;
      direction : input;
      capacitance : 0.00472929;
      rise_capacitance : 0.00472929;
      fall_capacitance : 0.00472077;
      timing () {
        related_pin : clk0;
        timing_type : setup_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-1.944, -1.88", \
            "-1.976, -1.912", \
            "-2.04, -1.976"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "-1.592, -1.376", \
            "-1.624, -1.416", \
            "-1.688, -1.48"
          );
        }
      }
      timing () {
        related_pin : clk0;
        timing_type : hold_rising;
        rise_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "1.96, 1.896", \
            "1.992, 1.928", \
            "2.056, 1.992"
          );
        }
        fall_constraint (constraint_table) {
          index_1 ("0.00125, 0.2, 1.6");
          index_2 ("0.00125, 1.6");
          values ( \
            "1.608, 1.384", \
            "1.64, 1.424", \
            "1.704, 1.488"
          );
        }
      }
    }
    bus (dout0) {
      bus_type : data;
      direction : output;
      /* no capacitance: dout is the sense amplifier's output inverter, and loads nothing but its driver */
      max_capacitance : 0.05512;
      memory_read () {
        address : addr0;
      }
      timing () {
        related_pin : clk0;
        timing_type : rising_edge;
        cell_fall (dout_table) {
          index_1 ("0.00125, 0.005, 0.04, 0.2, 0.6, 1.6");
          index_2 ("0.001678, 0.004284, 0.00689, 0.02756, 0.04134, 0.05512");
          values ( \
            "3.46002, 3.52055, 3.57153, 3.89218, 4.07929, 4.25755", \
            "3.46068, 3.5212, 3.57219, 3.89283, 4.07994, 4.2582", \
            "3.4681, 3.52862, 3.5796, 3.90025, 4.08737, 4.26563", \
            "3.49577, 3.55629, 3.60727, 3.92792, 4.11504, 4.2933", \
            "3.52537, 3.58589, 3.63687, 3.95752, 4.14464, 4.32289", \
            "3.55935, 3.61987, 3.67086, 3.9915, 4.17862, 4.35687"
          );
        }
        fall_transition (dout_table) {
          index_1 ("0.00125, 0.005, 0.04, 0.2, 0.6, 1.6");
          index_2 ("0.001678, 0.004284, 0.00689, 0.02756, 0.04134, 0.05512");
          values ( \
            "0.229633, 0.301412, 0.368932, 0.850194, 1.15077, 1.44255", \
            "0.229603, 0.301524, 0.368954, 0.850211, 1.15075, 1.44254", \
            "0.229196, 0.301602, 0.368789, 0.850282, 1.15077, 1.44259", \
            "0.229505, 0.301449, 0.368798, 0.850262, 1.15079, 1.44258", \
            "0.229437, 0.301407, 0.368828, 0.850252, 1.15079, 1.44258", \
            "0.229608, 0.301375, 0.368891, 0.850227, 1.15078, 1.44256"
          );
        }
      }
    }
    bus (dout1) {
      bus_type : data;
      direction : output;
      /* no capacitance: dout is the sense amplifier's output inverter, and loads nothing but its driver */
      max_capacitance : 0.05512;
      memory_read () {
        address : addr1;
      }
      timing () {
        related_pin : clk1;
        timing_type : falling_edge;
        cell_rise (dout_table) {
          index_1 ("0.00125, 0.005, 0.04, 0.2, 0.6, 1.6");
          index_2 ("0.001678, 0.004284, 0.00689, 0.02756, 0.04134, 0.05512");
          values ( \
            "2.88909, 2.91418, 2.93202, 3.02719, 3.08477, 3.14257", \
            "2.89014, 2.91518, 2.93305, 3.0282, 3.0858, 3.14358", \
            "2.90031, 2.92529, 2.94318, 3.03834, 3.09592, 3.15371", \
            "2.93224, 2.95732, 2.97517, 3.07033, 3.12792, 3.18571", \
            "2.97157, 2.99661, 3.01448, 3.10964, 3.16723, 3.22502", \
            "3.02714, 3.05223, 3.07008, 3.16525, 3.22284, 3.28063"
          );
        }
        rise_transition (dout_table) {
          index_1 ("0.00125, 0.005, 0.04, 0.2, 0.6, 1.6");
          index_2 ("0.001678, 0.004284, 0.00689, 0.02756, 0.04134, 0.05512");
          values ( \
            "0.0761021, 0.101015, 0.121274, 0.292688, 0.415798, 0.541725", \
            "0.0763111, 0.100758, 0.121256, 0.292703, 0.415775, 0.54176", \
            "0.0764965, 0.10068, 0.1215, 0.292764, 0.415784, 0.541813", \
            "0.0761006, 0.100969, 0.121277, 0.292694, 0.415792, 0.541729", \
            "0.0763001, 0.10078, 0.121263, 0.292705, 0.415776, 0.541759", \
            "0.0761242, 0.10087, 0.121295, 0.292698, 0.41579, 0.541731"
          );
        }
      }
      timing () {
        related_pin : clk1;
        timing_type : rising_edge;
        cell_fall (dout_table) {
          index_1 ("0.00125, 0.005, 0.04, 0.2, 0.6, 1.6");
          index_2 ("0.001678, 0.004284, 0.00689, 0.02756, 0.04134, 0.05512");
          values ( \
            "2.03098, 2.09191, 2.14325, 2.46638, 2.6552, 2.83506", \
            "2.03158, 2.09252, 2.14385, 2.46699, 2.65581, 2.83567", \
            "2.03928, 2.10021, 2.15155, 2.47469, 2.66351, 2.84337", \
            "2.06695, 2.12788, 2.17922, 2.50236, 2.69117, 2.87103", \
            "2.0965, 2.15744, 2.20877, 2.53191, 2.72073, 2.90058", \
            "2.13042, 2.19135, 2.24269, 2.56582, 2.75464, 2.9345"
          );
        }
        fall_transition (dout_table) {
          index_1 ("0.00125, 0.005, 0.04, 0.2, 0.6, 1.6");
          index_2 ("0.001678, 0.004284, 0.00689, 0.02756, 0.04134, 0.05512");
          values ( \
            "0.233169, 0.30571, 0.373572, 0.860192, 1.16333, 1.45712", \
            "0.233203, 0.305691, 0.373644, 0.860207, 1.16333, 1.45714", \
            "0.233004, 0.305655, 0.373663, 0.860273, 1.16332, 1.45714", \
            "0.232933, 0.305621, 0.373612, 0.860254, 1.16331, 1.4571", \
            "0.232982, 0.305624, 0.373617, 0.860247, 1.16332, 1.45711", \
            "0.233095, 0.305685, 0.37361, 0.860224, 1.16333, 1.45712"
          );
        }
      }
    }
    pg_pin (vdd) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (gnd) {
      voltage_name : GND;
      pg_type : primary_ground;
    }
  }
}
