# Macro Liberty beside the shipped Liberty

Written by `idras liberty --compare`, which read `liberty/sram_1rw1r_32_256_8_sky130_tt_1v80_25C.lib` (ours) and `/opt/pdk/sky130A/libs.ref/sky130_sram_macros/lib/sram_1rw1r_32_256_8_sky130_TT_1p8V_25C.lib` (theirs); the shipped tables are constants from the compiler's analytical model, so each difference is reported and not bounded.

## Header

| item | ours | theirs | differs |
|---|---|---|---|
| time_unit | 1ns | 1ns | no |
| voltage_unit | 1V | 1V | no |
| current_unit | 1mA | 1mA | no |
| resistance_unit | 1kohm | 1kohm | no |
| leakage_power_unit | 1mW | 1mW | no |
| pulling_resistance_unit | 1kohm | 1kohm | no |
| capacitive_load_unit | 1 pF | 1 pF | no |
| input_threshold_pct_rise | 50 | 50 | no |
| input_threshold_pct_fall | 50 | 50 | no |
| output_threshold_pct_rise | 50 | 50 | no |
| output_threshold_pct_fall | 50 | 50 | no |
| slew_lower_threshold_pct_rise | 10 | 10 | no |
| slew_lower_threshold_pct_fall | 10 | 10 | no |
| slew_upper_threshold_pct_rise | 90 | 90 | no |
| slew_upper_threshold_pct_fall | 90 | 90 | no |
| nom_voltage | 1.8 | 1.8 | no |
| nom_temperature | 25 | 25 | no |
| nom_process | 1 | 1 | no |
| operating_conditions voltage | 1.8 | 1.8 | no |
| operating_conditions temperature | 25 | 25 | no |
| memory address_width | 8 | 8 | no |
| memory word_width | 32 | 32 | no |
| area | 1.68e+05 | 1.68e+05 | no |
| type data bit_width | 32 | 32 | no |
| type data bit_from | 31 | 0 | yes |
| type data bit_to | 0 | 31 | yes |
| type data downto | true | false | yes |
| type addr bit_width | 8 | 8 | no |
| type addr bit_from | 7 | 0 | yes |
| type addr bit_to | 0 | 7 | yes |
| type addr downto | true | false | yes |
| type wmask bit_width | 4 | 4 | no |
| type wmask bit_from | 3 | 0 | yes |
| type wmask bit_to | 0 | 3 | yes |
| type wmask downto | true | false | yes |

## Pins and buses

| name | ours_kind | theirs_kind | ours_direction | theirs_direction | ours_width | theirs_width | netlist_width | differs |
|---|---|---|---|---|---|---|---|---|
| vdd | pg_pin | pg_pin | primary_power | primary_power | 1 | 1 | 1 | no |
| gnd | pg_pin | pg_pin | primary_ground | primary_ground | 1 | 1 | 1 | no |
| din0 | bus | bus | input | input | 32 | 32 | 32 | no |
| dout0 | bus | bus | output | output | 32 | 32 | 32 | no |
| addr0 | bus | bus | input | input | 8 | 8 | 8 | no |
| wmask0 | bus | bus | input | input | 4 | 4 | 4 | no |
| csb0 | pin | pin | input | input | 1 | 1 | 1 | no |
| web0 | pin | pin | input | input | 1 | 1 | 1 | no |
| clk0 | pin | pin | input | input | 1 | 1 | 1 | no |
| dout1 | bus | bus | output | output | 32 | 32 | 32 | no |
| addr1 | bus | bus | input | input | 8 | 8 | 8 | no |
| wmask1 | - | bus | - | input | - | 4 | - | yes |
| csb1 | pin | pin | input | input | 1 | 1 | 1 | no |
| clk1 | pin | pin | input | input | 1 | 1 | 1 | no |

## Arcs

| pin | related_pin | table | ours_edge | theirs_edge | point | slew_ps | load_ff | ours_ps | theirs_ps | difference_ps | difference_pct | extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dout0 | clk0 | cell_fall | rising_edge | falling_edge | middle | 5 | 6.89 | 3572 | 478 | 3094 | 647.3 | no |
| dout0 | clk0 | cell_fall | rising_edge | falling_edge | slew low, load low | 1.25 | 1.723 | 3461 | 449 | 3012 | 670.8 | no |
| dout0 | clk0 | cell_fall | rising_edge | falling_edge | slew low, load high | 1.25 | 27.56 | 3892 | 595 | 3297 | 554.1 | no |
| dout0 | clk0 | cell_fall | rising_edge | falling_edge | slew high, load low | 40 | 1.723 | 3469 | 449 | 3020 | 672.6 | no |
| dout0 | clk0 | cell_fall | rising_edge | falling_edge | slew high, load high | 40 | 27.56 | 3900 | 595 | 3305 | 555.5 | no |
| dout0 | clk0 | cell_rise | - | falling_edge | only in theirs | - | - | - | - | - | - | - |
| dout0 | clk0 | cell_fall | - | falling_edge | only in theirs | - | - | - | - | - | - | - |
| dout0 | clk0 | rise_transition | - | falling_edge | only in theirs | - | - | - | - | - | - | - |
| dout0 | clk0 | fall_transition | - | falling_edge | only in theirs | - | - | - | - | - | - | - |
| dout0 | clk0 | cell_fall | rising_edge | - | only in ours | - | - | - | - | - | - | - |
| dout0 | clk0 | fall_transition | rising_edge | - | only in ours | - | - | - | - | - | - | - |
| dout1 | clk1 | cell_rise | falling_edge | falling_edge | middle | 5 | 6.89 | 2933 | 478 | 2455 | 513.6 | no |
| dout1 | clk1 | cell_rise | falling_edge | falling_edge | slew low, load low | 1.25 | 1.723 | 2890 | 449 | 2441 | 543.5 | no |
| dout1 | clk1 | cell_rise | falling_edge | falling_edge | slew low, load high | 1.25 | 27.56 | 3027 | 595 | 2432 | 408.8 | no |
| dout1 | clk1 | cell_rise | falling_edge | falling_edge | slew high, load low | 40 | 1.723 | 2901 | 449 | 2452 | 546 | no |
| dout1 | clk1 | cell_rise | falling_edge | falling_edge | slew high, load high | 40 | 27.56 | 3038 | 595 | 2443 | 410.6 | no |
| dout1 | clk1 | cell_fall | rising_edge | falling_edge | middle | 5 | 6.89 | 2144 | 478 | 1666 | 348.5 | no |
| dout1 | clk1 | cell_fall | rising_edge | falling_edge | slew low, load low | 1.25 | 1.723 | 2032 | 449 | 1583 | 352.6 | no |
| dout1 | clk1 | cell_fall | rising_edge | falling_edge | slew low, load high | 1.25 | 27.56 | 2466 | 595 | 1871 | 314.5 | no |
| dout1 | clk1 | cell_fall | rising_edge | falling_edge | slew high, load low | 40 | 1.723 | 2040 | 449 | 1591 | 354.4 | no |
| dout1 | clk1 | cell_fall | rising_edge | falling_edge | slew high, load high | 40 | 27.56 | 2475 | 595 | 1880 | 315.9 | no |
| dout1 | clk1 | rise_transition | falling_edge | falling_edge | middle | 5 | 6.89 | 121.3 | 5 | 116.3 | 2325 | no |
| dout1 | clk1 | rise_transition | falling_edge | falling_edge | slew low, load low | 1.25 | 1.723 | 76.53 | 2 | 74.53 | 3726 | no |
| dout1 | clk1 | rise_transition | falling_edge | falling_edge | slew low, load high | 1.25 | 27.56 | 292.7 | 16 | 276.7 | 1729 | no |
| dout1 | clk1 | rise_transition | falling_edge | falling_edge | slew high, load low | 40 | 1.723 | 76.91 | 2 | 74.91 | 3745 | no |
| dout1 | clk1 | rise_transition | falling_edge | falling_edge | slew high, load high | 40 | 27.56 | 292.8 | 16 | 276.8 | 1730 | no |
| dout1 | clk1 | cell_fall | - | falling_edge | only in theirs | - | - | - | - | - | - | - |
| dout1 | clk1 | fall_transition | - | falling_edge | only in theirs | - | - | - | - | - | - | - |
| dout1 | clk1 | cell_fall | rising_edge | - | only in ours | - | - | - | - | - | - | - |
| dout1 | clk1 | fall_transition | rising_edge | - | only in ours | - | - | - | - | - | - | - |

## Cycle

| pin | timing_type | edge | ours_ps | theirs_ps | difference_ps | difference_pct |
|---|---|---|---|---|---|---|
| clk0 | minimum_period | rise | 5656 | 119 | 5537 | 4653 |
| clk0 | minimum_period | fall | 5656 | 119 | 5537 | 4653 |
| clk0 | min_pulse_width | rise | 2828 | 59.5 | 2769 | 4653 |
| clk0 | min_pulse_width | fall | 1492 | 59.5 | 1433 | 2408 |
| clk1 | minimum_period | rise | 5094 | 119 | 4975 | 4180 |
| clk1 | minimum_period | fall | 5094 | 119 | 4975 | 4180 |
| clk1 | min_pulse_width | rise | 1164 | 59.5 | 1105 | 1856 |
| clk1 | min_pulse_width | fall | 2547 | 59.5 | 2487 | 4180 |

## Capacitance

| name | quantity | ours_ff | theirs_ff | ratio |
|---|---|---|---|---|
| din0 | capacitance | 4.729 | 6.89 | 0.6864 |
| din0 | rise_capacitance | 4.729 | - | - |
| din0 | fall_capacitance | 4.721 | - | - |
| addr0 | capacitance | 4.729 | 6.89 | 0.6864 |
| addr0 | rise_capacitance | 4.729 | - | - |
| addr0 | fall_capacitance | 4.721 | - | - |
| wmask0 | capacitance | 4.729 | 6.89 | 0.6864 |
| wmask0 | rise_capacitance | 4.729 | - | - |
| wmask0 | fall_capacitance | 4.721 | - | - |
| csb0 | capacitance | 4.729 | 6.89 | 0.6864 |
| csb0 | rise_capacitance | 4.729 | - | - |
| csb0 | fall_capacitance | 4.721 | - | - |
| web0 | capacitance | 4.729 | 6.89 | 0.6864 |
| web0 | rise_capacitance | 4.729 | - | - |
| web0 | fall_capacitance | 4.721 | - | - |
| clk0 | capacitance | 1.826 | 6.89 | 0.265 |
| clk0 | rise_capacitance | 1.826 | - | - |
| clk0 | fall_capacitance | 1.825 | - | - |
| addr1 | capacitance | 4.729 | 6.89 | 0.6864 |
| addr1 | rise_capacitance | 4.729 | - | - |
| addr1 | fall_capacitance | 4.722 | - | - |
| wmask1 | capacitance | - | 6.89 | - |
| csb1 | capacitance | 4.729 | 6.89 | 0.6864 |
| csb1 | rise_capacitance | 4.729 | - | - |
| csb1 | fall_capacitance | 4.722 | - | - |
| clk1 | capacitance | 1.826 | 6.89 | 0.265 |
| clk1 | rise_capacitance | 1.826 | - | - |
| clk1 | fall_capacitance | 1.825 | - | - |

## Lacking items

| item | kind | in_ours | in_theirs | in_netlist |
|---|---|---|---|---|
| wmask1 | bus | no | yes | no |
| dout0 clk0 falling_edge cell_rise | arc | no | yes | - |
| dout0 clk0 falling_edge cell_fall | arc | no | yes | - |
| dout0 clk0 falling_edge rise_transition | arc | no | yes | - |
| dout0 clk0 falling_edge fall_transition | arc | no | yes | - |
| dout0 clk0 rising_edge cell_fall | arc | yes | no | - |
| dout0 clk0 rising_edge fall_transition | arc | yes | no | - |
| dout1 clk1 falling_edge cell_fall | arc | no | yes | - |
| dout1 clk1 falling_edge fall_transition | arc | no | yes | - |
| dout1 clk1 rising_edge cell_fall | arc | yes | no | - |
| dout1 clk1 rising_edge fall_transition | arc | yes | no | - |
| addr0 clk0 hold_rising | hold | no | yes | - |
| addr0 clk0 setup_rising | setup | no | yes | - |
| addr1 clk1 hold_rising | hold | no | yes | - |
| addr1 clk1 setup_rising | setup | no | yes | - |
| csb0 clk0 hold_rising | hold | no | yes | - |
| csb0 clk0 setup_rising | setup | no | yes | - |
| csb1 clk1 hold_rising | hold | no | yes | - |
| csb1 clk1 setup_rising | setup | no | yes | - |
| din0 clk0 hold_rising | hold | no | yes | - |
| din0 clk0 setup_rising | setup | no | yes | - |
| web0 clk0 hold_rising | hold | no | yes | - |
| web0 clk0 setup_rising | setup | no | yes | - |
| wmask0 clk0 hold_rising | hold | no | yes | - |
| wmask0 clk0 setup_rising | setup | no | yes | - |
| wmask1 clk1 hold_rising | hold | no | yes | - |
| wmask1 clk1 setup_rising | setup | no | yes | - |
