// One flop driving the output port. sta/check.tcl writes a copy with the
// cell under test in flop, and sta/ccs_arc.tcl puts the load on qn.
module ccs_arc (clk, d, qn);
  input clk;
  input d;
  output qn;

  DFFHQNx1_ASAP7_75t_R flop (.CLK(clk), .D(d), .QN(qn));
endmodule
