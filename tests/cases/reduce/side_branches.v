// Written by tests/cases/reduce/make_trees.py
module side_branches (in, out1, out2, out3, out4, out5, out6);
  input in;
  output out1;
  output out2;
  output out3;
  output out4;
  output out5;
  output out6;
  wire n1;

  sky130_fd_sc_hd__buf_8 drv (.A(in), .X(n1));
  sky130_fd_sc_hd__inv_2 l1 (.A(n1), .Y(out1));
  sky130_fd_sc_hd__inv_2 l2 (.A(n1), .Y(out2));
  sky130_fd_sc_hd__inv_2 l3 (.A(n1), .Y(out3));
  sky130_fd_sc_hd__inv_2 l4 (.A(n1), .Y(out4));
  sky130_fd_sc_hd__inv_2 l5 (.A(n1), .Y(out5));
  sky130_fd_sc_hd__inv_2 l6 (.A(n1), .Y(out6));
endmodule
