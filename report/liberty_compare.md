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

## Setup and hold

| pin | related_pin | check | constraint | point | related_ps | constrained_ps | ours_ps | theirs_ps | difference_ps | difference_pct | extrapolated |
|---|---|---|---|---|---|---|---|---|---|---|---|
| din0 | clk0 | setup | rise | middle | 5 | 5 | -1944 | 165 | -2109 | -1278 | no |
| din0 | clk0 | setup | rise | related low, constrained low | 1.25 | 1.25 | -1944 | 165 | -2109 | -1278 | no |
| din0 | clk0 | setup | rise | related low, constrained high | 1.25 | 40 | -1942 | 165 | -2107 | -1277 | no |
| din0 | clk0 | setup | rise | related high, constrained low | 40 | 1.25 | -1950 | 165 | -2115 | -1282 | no |
| din0 | clk0 | setup | rise | related high, constrained high | 40 | 40 | -1949 | 165 | -2114 | -1281 | no |
| din0 | clk0 | setup | fall | middle | 5 | 5 | -1584 | 165 | -1749 | -1060 | no |
| din0 | clk0 | setup | fall | related low, constrained low | 1.25 | 1.25 | -1584 | 165 | -1749 | -1060 | no |
| din0 | clk0 | setup | fall | related low, constrained high | 1.25 | 40 | -1579 | 165 | -1744 | -1057 | no |
| din0 | clk0 | setup | fall | related high, constrained low | 40 | 1.25 | -1590 | 165 | -1755 | -1064 | no |
| din0 | clk0 | setup | fall | related high, constrained high | 40 | 40 | -1585 | 165 | -1750 | -1061 | no |
| din0 | clk0 | hold | rise | middle | 5 | 5 | 1960 | -52 | 2012 | 3870 | no |
| din0 | clk0 | hold | rise | related low, constrained low | 1.25 | 1.25 | 1960 | -52 | 2012 | 3869 | no |
| din0 | clk0 | hold | rise | related low, constrained high | 1.25 | 40 | 1958 | -52 | 2010 | 3866 | no |
| din0 | clk0 | hold | rise | related high, constrained low | 40 | 1.25 | 1966 | -52 | 2018 | 3881 | no |
| din0 | clk0 | hold | rise | related high, constrained high | 40 | 40 | 1964 | -52 | 2016 | 3878 | no |
| din0 | clk0 | hold | fall | middle | 5 | 5 | 1608 | -52 | 1660 | 3192 | no |
| din0 | clk0 | hold | fall | related low, constrained low | 1.25 | 1.25 | 1608 | -52 | 1660 | 3192 | no |
| din0 | clk0 | hold | fall | related low, constrained high | 1.25 | 40 | 1603 | -52 | 1655 | 3182 | no |
| din0 | clk0 | hold | fall | related high, constrained low | 40 | 1.25 | 1614 | -52 | 1666 | 3204 | no |
| din0 | clk0 | hold | fall | related high, constrained high | 40 | 40 | 1609 | -52 | 1661 | 3194 | no |
| addr0 | clk0 | setup | rise | middle | 5 | 5 | -1944 | 165 | -2109 | -1278 | no |
| addr0 | clk0 | setup | rise | related low, constrained low | 1.25 | 1.25 | -1944 | 165 | -2109 | -1278 | no |
| addr0 | clk0 | setup | rise | related low, constrained high | 1.25 | 40 | -1942 | 165 | -2107 | -1277 | no |
| addr0 | clk0 | setup | rise | related high, constrained low | 40 | 1.25 | -1950 | 165 | -2115 | -1282 | no |
| addr0 | clk0 | setup | rise | related high, constrained high | 40 | 40 | -1948 | 165 | -2113 | -1281 | no |
| addr0 | clk0 | setup | fall | middle | 5 | 5 | -1584 | 165 | -1749 | -1060 | no |
| addr0 | clk0 | setup | fall | related low, constrained low | 1.25 | 1.25 | -1584 | 165 | -1749 | -1060 | no |
| addr0 | clk0 | setup | fall | related low, constrained high | 1.25 | 40 | -1579 | 165 | -1744 | -1057 | no |
| addr0 | clk0 | setup | fall | related high, constrained low | 40 | 1.25 | -1590 | 165 | -1755 | -1064 | no |
| addr0 | clk0 | setup | fall | related high, constrained high | 40 | 40 | -1585 | 165 | -1750 | -1061 | no |
| addr0 | clk0 | hold | rise | middle | 5 | 5 | 1960 | -52 | 2012 | 3870 | no |
| addr0 | clk0 | hold | rise | related low, constrained low | 1.25 | 1.25 | 1960 | -52 | 2012 | 3869 | no |
| addr0 | clk0 | hold | rise | related low, constrained high | 1.25 | 40 | 1958 | -52 | 2010 | 3866 | no |
| addr0 | clk0 | hold | rise | related high, constrained low | 40 | 1.25 | 1966 | -52 | 2018 | 3881 | no |
| addr0 | clk0 | hold | rise | related high, constrained high | 40 | 40 | 1964 | -52 | 2016 | 3878 | no |
| addr0 | clk0 | hold | fall | middle | 5 | 5 | 1592 | -52 | 1644 | 3162 | no |
| addr0 | clk0 | hold | fall | related low, constrained low | 1.25 | 1.25 | 1592 | -52 | 1644 | 3162 | no |
| addr0 | clk0 | hold | fall | related low, constrained high | 1.25 | 40 | 1587 | -52 | 1639 | 3152 | no |
| addr0 | clk0 | hold | fall | related high, constrained low | 40 | 1.25 | 1601 | -52 | 1653 | 3180 | no |
| addr0 | clk0 | hold | fall | related high, constrained high | 40 | 40 | 1596 | -52 | 1648 | 3170 | no |
| wmask0 | clk0 | setup | rise | middle | 5 | 5 | -1944 | 165 | -2109 | -1278 | no |
| wmask0 | clk0 | setup | rise | related low, constrained low | 1.25 | 1.25 | -1944 | 165 | -2109 | -1278 | no |
| wmask0 | clk0 | setup | rise | related low, constrained high | 1.25 | 40 | -1942 | 165 | -2107 | -1277 | no |
| wmask0 | clk0 | setup | rise | related high, constrained low | 40 | 1.25 | -1950 | 165 | -2115 | -1282 | no |
| wmask0 | clk0 | setup | rise | related high, constrained high | 40 | 40 | -1949 | 165 | -2114 | -1281 | no |
| wmask0 | clk0 | setup | fall | middle | 5 | 5 | -1592 | 165 | -1757 | -1065 | no |
| wmask0 | clk0 | setup | fall | related low, constrained low | 1.25 | 1.25 | -1592 | 165 | -1757 | -1065 | no |
| wmask0 | clk0 | setup | fall | related low, constrained high | 1.25 | 40 | -1587 | 165 | -1752 | -1062 | no |
| wmask0 | clk0 | setup | fall | related high, constrained low | 40 | 1.25 | -1598 | 165 | -1763 | -1069 | no |
| wmask0 | clk0 | setup | fall | related high, constrained high | 40 | 40 | -1593 | 165 | -1758 | -1065 | no |
| wmask0 | clk0 | hold | rise | middle | 5 | 5 | 1960 | -52 | 2012 | 3870 | no |
| wmask0 | clk0 | hold | rise | related low, constrained low | 1.25 | 1.25 | 1960 | -52 | 2012 | 3869 | no |
| wmask0 | clk0 | hold | rise | related low, constrained high | 1.25 | 40 | 1958 | -52 | 2010 | 3866 | no |
| wmask0 | clk0 | hold | rise | related high, constrained low | 40 | 1.25 | 1966 | -52 | 2018 | 3881 | no |
| wmask0 | clk0 | hold | rise | related high, constrained high | 40 | 40 | 1965 | -52 | 2017 | 3878 | no |
| wmask0 | clk0 | hold | fall | middle | 5 | 5 | 1608 | -52 | 1660 | 3192 | no |
| wmask0 | clk0 | hold | fall | related low, constrained low | 1.25 | 1.25 | 1608 | -52 | 1660 | 3192 | no |
| wmask0 | clk0 | hold | fall | related low, constrained high | 1.25 | 40 | 1603 | -52 | 1655 | 3182 | no |
| wmask0 | clk0 | hold | fall | related high, constrained low | 40 | 1.25 | 1614 | -52 | 1666 | 3204 | no |
| wmask0 | clk0 | hold | fall | related high, constrained high | 40 | 40 | 1609 | -52 | 1661 | 3194 | no |
| csb0 | clk0 | setup | rise | middle | 5 | 5 | -1960 | 165 | -2125 | -1288 | no |
| csb0 | clk0 | setup | rise | related low, constrained low | 1.25 | 1.25 | -1960 | 165 | -2125 | -1288 | no |
| csb0 | clk0 | setup | rise | related low, constrained high | 1.25 | 40 | -1958 | 165 | -2123 | -1287 | no |
| csb0 | clk0 | setup | rise | related high, constrained low | 40 | 1.25 | -1966 | 165 | -2131 | -1292 | no |
| csb0 | clk0 | setup | rise | related high, constrained high | 40 | 40 | -1964 | 165 | -2129 | -1290 | no |
| csb0 | clk0 | setup | fall | middle | 5 | 5 | -1584 | 165 | -1749 | -1060 | no |
| csb0 | clk0 | setup | fall | related low, constrained low | 1.25 | 1.25 | -1584 | 165 | -1749 | -1060 | no |
| csb0 | clk0 | setup | fall | related low, constrained high | 1.25 | 40 | -1579 | 165 | -1744 | -1057 | no |
| csb0 | clk0 | setup | fall | related high, constrained low | 40 | 1.25 | -1590 | 165 | -1755 | -1064 | no |
| csb0 | clk0 | setup | fall | related high, constrained high | 40 | 40 | -1585 | 165 | -1750 | -1061 | no |
| csb0 | clk0 | hold | rise | middle | 5 | 5 | 1976 | -52 | 2028 | 3901 | no |
| csb0 | clk0 | hold | rise | related low, constrained low | 1.25 | 1.25 | 1976 | -52 | 2028 | 3900 | no |
| csb0 | clk0 | hold | rise | related low, constrained high | 1.25 | 40 | 1974 | -52 | 2026 | 3896 | no |
| csb0 | clk0 | hold | rise | related high, constrained low | 40 | 1.25 | 1982 | -52 | 2034 | 3912 | no |
| csb0 | clk0 | hold | rise | related high, constrained high | 40 | 40 | 1980 | -52 | 2032 | 3908 | no |
| csb0 | clk0 | hold | fall | middle | 5 | 5 | 1592 | -52 | 1644 | 3162 | no |
| csb0 | clk0 | hold | fall | related low, constrained low | 1.25 | 1.25 | 1592 | -52 | 1644 | 3162 | no |
| csb0 | clk0 | hold | fall | related low, constrained high | 1.25 | 40 | 1587 | -52 | 1639 | 3151 | no |
| csb0 | clk0 | hold | fall | related high, constrained low | 40 | 1.25 | 1598 | -52 | 1650 | 3174 | no |
| csb0 | clk0 | hold | fall | related high, constrained high | 40 | 40 | 1593 | -52 | 1645 | 3164 | no |
| web0 | clk0 | setup | rise | middle | 5 | 5 | -1944 | 165 | -2109 | -1278 | no |
| web0 | clk0 | setup | rise | related low, constrained low | 1.25 | 1.25 | -1944 | 165 | -2109 | -1278 | no |
| web0 | clk0 | setup | rise | related low, constrained high | 1.25 | 40 | -1942 | 165 | -2107 | -1277 | no |
| web0 | clk0 | setup | rise | related high, constrained low | 40 | 1.25 | -1950 | 165 | -2115 | -1282 | no |
| web0 | clk0 | setup | rise | related high, constrained high | 40 | 40 | -1948 | 165 | -2113 | -1281 | no |
| web0 | clk0 | setup | fall | middle | 5 | 5 | -1584 | 165 | -1749 | -1060 | no |
| web0 | clk0 | setup | fall | related low, constrained low | 1.25 | 1.25 | -1584 | 165 | -1749 | -1060 | no |
| web0 | clk0 | setup | fall | related low, constrained high | 1.25 | 40 | -1579 | 165 | -1744 | -1057 | no |
| web0 | clk0 | setup | fall | related high, constrained low | 40 | 1.25 | -1590 | 165 | -1755 | -1064 | no |
| web0 | clk0 | setup | fall | related high, constrained high | 40 | 40 | -1585 | 165 | -1750 | -1061 | no |
| web0 | clk0 | hold | rise | middle | 5 | 5 | 1960 | -52 | 2012 | 3870 | no |
| web0 | clk0 | hold | rise | related low, constrained low | 1.25 | 1.25 | 1960 | -52 | 2012 | 3869 | no |
| web0 | clk0 | hold | rise | related low, constrained high | 1.25 | 40 | 1958 | -52 | 2010 | 3866 | no |
| web0 | clk0 | hold | rise | related high, constrained low | 40 | 1.25 | 1966 | -52 | 2018 | 3881 | no |
| web0 | clk0 | hold | rise | related high, constrained high | 40 | 40 | 1964 | -52 | 2016 | 3878 | no |
| web0 | clk0 | hold | fall | middle | 5 | 5 | 1592 | -52 | 1644 | 3162 | no |
| web0 | clk0 | hold | fall | related low, constrained low | 1.25 | 1.25 | 1592 | -52 | 1644 | 3162 | no |
| web0 | clk0 | hold | fall | related low, constrained high | 1.25 | 40 | 1587 | -52 | 1639 | 3152 | no |
| web0 | clk0 | hold | fall | related high, constrained low | 40 | 1.25 | 1601 | -52 | 1653 | 3180 | no |
| web0 | clk0 | hold | fall | related high, constrained high | 40 | 40 | 1596 | -52 | 1648 | 3170 | no |
| addr1 | clk1 | setup | rise | middle | 5 | 5 | -480.4 | 165 | -645.4 | -391.2 | no |
| addr1 | clk1 | setup | rise | related low, constrained low | 1.25 | 1.25 | -480 | 165 | -645 | -390.9 | no |
| addr1 | clk1 | setup | rise | related low, constrained high | 1.25 | 40 | -477.4 | 165 | -642.4 | -389.3 | no |
| addr1 | clk1 | setup | rise | related high, constrained low | 40 | 1.25 | -487 | 165 | -652 | -395.2 | no |
| addr1 | clk1 | setup | rise | related high, constrained high | 40 | 40 | -484.4 | 165 | -649.4 | -393.6 | no |
| addr1 | clk1 | setup | fall | middle | 5 | 5 | -294.2 | 165 | -459.2 | -278.3 | no |
| addr1 | clk1 | setup | fall | related low, constrained low | 1.25 | 1.25 | -294 | 165 | -459 | -278.2 | no |
| addr1 | clk1 | setup | fall | related low, constrained high | 1.25 | 40 | -288.8 | 165 | -453.8 | -275 | no |
| addr1 | clk1 | setup | fall | related high, constrained low | 40 | 1.25 | -301 | 165 | -466 | -282.4 | no |
| addr1 | clk1 | setup | fall | related high, constrained high | 40 | 40 | -295.8 | 165 | -460.8 | -279.3 | no |
| addr1 | clk1 | hold | rise | middle | 5 | 5 | 484.4 | -52 | 536.4 | 1032 | no |
| addr1 | clk1 | hold | rise | related low, constrained low | 1.25 | 1.25 | 484 | -52 | 536 | 1031 | no |
| addr1 | clk1 | hold | rise | related low, constrained high | 1.25 | 40 | 481.3 | -52 | 533.3 | 1026 | no |
| addr1 | clk1 | hold | rise | related high, constrained low | 40 | 1.25 | 491 | -52 | 543 | 1044 | no |
| addr1 | clk1 | hold | rise | related high, constrained high | 40 | 40 | 488.4 | -52 | 540.4 | 1039 | no |
| addr1 | clk1 | hold | fall | middle | 5 | 5 | 296.2 | -52 | 348.2 | 669.6 | no |
| addr1 | clk1 | hold | fall | related low, constrained low | 1.25 | 1.25 | 296 | -52 | 348 | 669.2 | no |
| addr1 | clk1 | hold | fall | related low, constrained high | 1.25 | 40 | 290.8 | -52 | 342.8 | 659.2 | no |
| addr1 | clk1 | hold | fall | related high, constrained low | 40 | 1.25 | 303 | -52 | 355 | 682.7 | no |
| addr1 | clk1 | hold | fall | related high, constrained high | 40 | 40 | 297.8 | -52 | 349.8 | 672.7 | no |
| wmask1 | clk1 | setup | - | only in theirs | - | - | - | - | - | - | - |
| wmask1 | clk1 | hold | - | only in theirs | - | - | - | - | - | - | - |
| csb1 | clk1 | setup | rise | middle | 5 | 5 | -484.4 | 165 | -649.4 | -393.6 | no |
| csb1 | clk1 | setup | rise | related low, constrained low | 1.25 | 1.25 | -484 | 165 | -649 | -393.3 | no |
| csb1 | clk1 | setup | rise | related low, constrained high | 1.25 | 40 | -481.3 | 165 | -646.3 | -391.7 | no |
| csb1 | clk1 | setup | rise | related high, constrained low | 40 | 1.25 | -491 | 165 | -656 | -397.6 | no |
| csb1 | clk1 | setup | rise | related high, constrained high | 40 | 40 | -488.4 | 165 | -653.4 | -396 | no |
| csb1 | clk1 | setup | fall | middle | 5 | 5 | -290 | 165 | -455 | -275.8 | no |
| csb1 | clk1 | setup | fall | related low, constrained low | 1.25 | 1.25 | -290 | 165 | -455 | -275.8 | no |
| csb1 | clk1 | setup | fall | related low, constrained high | 1.25 | 40 | -283.3 | 165 | -448.3 | -271.7 | no |
| csb1 | clk1 | setup | fall | related high, constrained low | 40 | 1.25 | -297 | 165 | -462 | -280 | no |
| csb1 | clk1 | setup | fall | related high, constrained high | 40 | 40 | -290.3 | 165 | -455.3 | -275.9 | no |
| csb1 | clk1 | hold | rise | middle | 5 | 5 | 488.4 | -52 | 540.4 | 1039 | no |
| csb1 | clk1 | hold | rise | related low, constrained low | 1.25 | 1.25 | 488 | -52 | 540 | 1038 | no |
| csb1 | clk1 | hold | rise | related low, constrained high | 1.25 | 40 | 485.3 | -52 | 537.3 | 1033 | no |
| csb1 | clk1 | hold | rise | related high, constrained low | 40 | 1.25 | 495 | -52 | 547 | 1052 | no |
| csb1 | clk1 | hold | rise | related high, constrained high | 40 | 40 | 492.3 | -52 | 544.3 | 1047 | no |
| csb1 | clk1 | hold | fall | middle | 5 | 5 | 292.2 | -52 | 344.2 | 661.9 | no |
| csb1 | clk1 | hold | fall | related low, constrained low | 1.25 | 1.25 | 292 | -52 | 344 | 661.5 | no |
| csb1 | clk1 | hold | fall | related low, constrained high | 1.25 | 40 | 286.8 | -52 | 338.8 | 651.5 | no |
| csb1 | clk1 | hold | fall | related high, constrained low | 40 | 1.25 | 299 | -52 | 351 | 675 | no |
| csb1 | clk1 | hold | fall | related high, constrained high | 40 | 40 | 293.8 | -52 | 345.8 | 665 | no |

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
| wmask1 clk1 setup_rising | setup | no | yes | - |
| wmask1 clk1 hold_rising | hold | no | yes | - |
