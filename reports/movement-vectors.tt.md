# Table movement: liberty/allcorner_ccs_tt.lib against allcorner_ccs_tt.lib

Made by `allcorner movement` (lib/movement.tcl), run: the committed tt library of c4ef2ec against the tt library that the .ci/run of fd03deb built. allcorner_ccs_tt.lib is the committed library and liberty/allcorner_ccs_tt.lib the rebuilt one. Each row is one table of one cell, pin and timing arc, and gives its largest movement (rebuilt minus committed) and where it lies.

A constraint may move by 0.3 ps, a delay or slew by 0.5 % of the committed value or 0.2 ps, whichever is larger, and a pin capacitance or a C1 or C2 value by 0.5 % of the committed value. Since a delay's bound depends on its value, the largest share of the bound can lie at another point than the largest movement. A table in one library only, or with other indices, fails as well.

The CCS output current vectors have no bound. Their row gives the largest difference of the two currents as a share of the committed vector's peak current, over the times of both vectors inside both their spans, for information.

| cell | pin | arc | table | points | largest movement | at | committed value there | bound there | largest share of bound | result |
| --- | --- | --- | --- | ---: | ---: | --- | ---: | ---: | ---: | --- |
| DFFHQNx1_ASAP7_75t_R | QN | CLK rising_edge | cell_rise | 49 | +0 ps | slew 5, load 0.72 | 48.912 | 0.24456 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | QN | CLK rising_edge | rise_transition | 49 | +0 ps | slew 5, load 0.72 | 18.441 | 0.2 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | QN | CLK rising_edge | cell_fall | 49 | +0 ps | slew 5, load 0.72 | 48.189 | 0.240945 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | QN | CLK rising_edge | fall_transition | 49 | +0 ps | slew 5, load 0.72 | 19.637 | 0.2 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | QN | CLK rising_edge | output_current_rise | 35 vectors | -8.93 % of peak | slew 5, load 46.08, 41.8 ps | | none | | information |
| DFFHQNx1_ASAP7_75t_R | QN | CLK rising_edge | output_current_fall | 35 vectors | +5.00 % of peak | slew 320, load 46.08, 285.91 ps | | none | | information |
| DFFHQNx1_ASAP7_75t_R | CLK | - | capacitance | 1 | +0 fF | the pin | 0.4697 | 0.002349 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK | - | rise_capacitance | 1 | +0 fF | the pin | 0.4697 | 0.002349 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK | - | fall_capacitance | 1 | +0 fF | the pin | 0.4697 | 0.002349 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK | - | receiver_capacitance1_rise | 7 | +0 fF | slew 5 | 0.3203 | 0.001601 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK | - | receiver_capacitance1_fall | 7 | +0 fF | slew 5 | 0.3225 | 0.001613 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK | - | receiver_capacitance2_rise | 7 | +0 fF | slew 5 | 0.6122 | 0.003061 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK | - | receiver_capacitance2_fall | 7 | +0 fF | slew 5 | 0.6101 | 0.003051 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | - | capacitance | 1 | +0 fF | the pin | 0.543 | 0.002715 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | - | rise_capacitance | 1 | +0 fF | the pin | 0.543 | 0.002715 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | - | fall_capacitance | 1 | +0 fF | the pin | 0.5423 | 0.002712 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | - | receiver_capacitance1_rise | 7 | +0 fF | slew 5 | 0.4147 | 0.002074 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | - | receiver_capacitance1_fall | 7 | +0 fF | slew 5 | 0.4121 | 0.002061 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | - | receiver_capacitance2_rise | 7 | +0 fF | slew 5 | 0.6507 | 0.003254 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | - | receiver_capacitance2_fall | 7 | +0 fF | slew 5 | 0.6455 | 0.003228 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | CLK hold_rising | rise_constraint | 49 | +0 ps | constrained 5, related 5 | -3.9 | 0.3 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | CLK hold_rising | fall_constraint | 49 | +0 ps | constrained 5, related 5 | 11.8 | 0.3 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | CLK setup_rising | rise_constraint | 49 | +0 ps | constrained 5, related 5 | 10.2 | 0.3 | 0.00 | pass |
| DFFHQNx1_ASAP7_75t_R | D | CLK setup_rising | fall_constraint | 49 | +0 ps | constrained 5, related 5 | 2.4 | 0.3 | 0.00 | pass |

movement: PASS, 24 tables, 22 with a bound and 0 beyond it, 2 CCS groups for information, 0 in one library only, 0 with other indices
