/* test case for tests/test_compare.py: written by hand in the shipped macro Liberty's form, 1ns and 1pF units */
library (mini_theirs_lib){
    delay_model : "table_lookup";
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    resistance_unit : "1kohm" ;
    capacitive_load_unit(1, pF) ;
    leakage_power_unit : "1mW" ;
    pulling_resistance_unit :"1kohm" ;
    operating_conditions(OC){
    process : 1.0 ;
    voltage : 1.8 ;
    temperature : 25;
    }

    input_threshold_pct_fall       :  50.0 ;
    output_threshold_pct_fall      :  50.0 ;
    input_threshold_pct_rise       :  50.0 ;
    output_threshold_pct_rise      :  50.0 ;
    slew_lower_threshold_pct_fall  :  10.0 ;
    slew_upper_threshold_pct_fall  :  90.0 ;
    slew_lower_threshold_pct_rise  :  10.0 ;
    slew_upper_threshold_pct_rise  :  90.0 ;

    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1.0;

    voltage_map ( VDD, 1.8 );
    voltage_map ( GND, 0 );

    lu_table_template(CELL_TABLE){
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.05");
        index_2("0.002, 0.02");
    }

    lu_table_template(CONSTRAINT_TABLE){
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.01, 0.05");
        index_2("0.01, 0.05");
    }

    default_operating_conditions : OC;

    type (data){
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 0;
    bit_to : 1;
    }

cell (mini){
    memory(){
    type : ram;
    address_width : 1;
    word_width : 2;
    }
    area : 1000.0;

    pg_pin(vdd) {
         voltage_name : VDD;
         pg_type : primary_power;
    }

    pg_pin(gnd) {
         voltage_name : GND;
         pg_type : primary_ground;
    }

    bus(din0){
        bus_type  : data;
        direction  : input;
        capacitance : 0.00689;
        pin(din0[1:0]){
        timing(){
            timing_type : setup_rising;
            related_pin  : "clk0";
            rise_constraint(CONSTRAINT_TABLE) {
            values("0.165, 0.165",\
                   "0.165, 0.165");
            }
            fall_constraint(CONSTRAINT_TABLE) {
            values("0.165, 0.165",\
                   "0.165, 0.165");
            }
        }
        timing(){
            timing_type : hold_rising;
            related_pin  : "clk0";
            rise_constraint(CONSTRAINT_TABLE) {
            values("-0.052, -0.052",\
                   "-0.052, -0.052");
            }
            fall_constraint(CONSTRAINT_TABLE) {
            values("-0.052, -0.052",\
                   "-0.052, -0.052");
            }
        }
        }
    }

    bus(dout0){
        bus_type  : data;
        direction  : output;
        max_capacitance : 0.02;
        min_capacitance : 0.002;
        pin(dout0[1:0]){
        timing(){
            timing_sense : non_unate;
            related_pin : "clk0";
            timing_type : falling_edge;
            cell_rise(CELL_TABLE) {
            values("0.400, 0.460",\
                   "0.420, 0.500");
            }
            cell_fall(CELL_TABLE) {
            values("0.380, 0.440",\
                   "0.410, 0.470");
            }
            rise_transition(CELL_TABLE) {
            values("0.003, 0.012",\
                   "0.005, 0.015");
            }
            fall_transition(CELL_TABLE) {
            values("0.002, 0.010",\
                   "0.004, 0.013");
            }
        }
        }
    }

    pin(csb0){
        direction  : input;
        capacitance : 0.00689;
        timing(){
            timing_type : setup_rising;
            related_pin  : "clk0";
            rise_constraint(CONSTRAINT_TABLE) {
            values("0.165, 0.165",\
                   "0.165, 0.165");
            }
            fall_constraint(CONSTRAINT_TABLE) {
            values("0.165, 0.165",\
                   "0.165, 0.165");
            }
        }
    }

    pin(web0){
        direction  : input;
        capacitance : 0.00689;
    }

    pin(clk0){
        clock             : true;
        direction  : input;
        capacitance : 0.00689;
        timing(){
            timing_type :"min_pulse_width";
            related_pin  : clk0;
            rise_constraint(scalar) {
                values("0.0595");
            }
            fall_constraint(scalar) {
                values("0.0595");
            }
         }
        timing(){
            timing_type :"minimum_period";
            related_pin  : clk0;
            rise_constraint(scalar) {
                values("0.119");
            }
            fall_constraint(scalar) {
                values("0.119");
            }
         }
    }
    }
}
