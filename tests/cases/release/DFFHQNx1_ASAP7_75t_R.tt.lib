/* Cut from the output of a CI run at commit c6d612c (build/frag/tt/DFFHQNx1_ASAP7_75t_R.lib), its first 30 lines and a closing brace */
/* DFFHQNx1_ASAP7_75t_R at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   measuring code 063d7d4820fb00ebefa464779a087f2cb7ae7c92f2b7544f2c1c9263bb2ed8df
   CCS vectors: worst own slew +0.051 % of its run's (10 ps, 0.72 fF, rise)
   setup and hold: pushout criterion, output load 0.72 fF (the smallest of the kit index)
   D/0/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/0/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   receiver state of CLK: rise stored_0, fall stored_0 (the larger total charge)
   receiver state of D: rise clk_low, fall clk_low (the larger total charge)
   templates {delay_7x7_320_46p08 {type lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {5 10 20 40 80 160 320} index_2 {0.72 1.44 2.88 5.76 11.52 23.04 46.08}} ccs_current {type output_current_template variables {input_net_transition total_output_net_capacitance time}} receiver_7_320 {type lu_table_template variables input_net_transition index_1 {5 10 20 40 80 160 320} index_2 {}} constraint_7x7_320_320 {type lu_table_template variables {constrained_pin_transition related_pin_transition} index_1 {5 10 20 40 80 160 320} index_2 {5 10 20 40 80 160 320}}}
*/
cell (DFFHQNx1_ASAP7_75t_R) {
  area : 0.2916;
  pg_pin (VDD) {
    pg_type : primary_power;
    voltage_name : "VDD";
  }
  pg_pin (VSS) {
    pg_type : primary_ground;
    voltage_name : "VSS";
  }
  pin (QN) {
    direction : output;
    function : "IQN";
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_capacitance : 46.08;
    timing () {
  }
}
