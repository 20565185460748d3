// Written by tests/cases/reduce/make_trees.py
module small_large (in, out1, out2, out3);
  input in;
  output out1;
  output out2;
  output out3;
  wire n1;

  sky130_fd_sc_hd__buf_8 drv (.A(in), .X(n1));
  sky130_fd_sc_hd__inv_2 l1 (.A(n1), .Y(out1));
  sky130_fd_sc_hd__inv_2 l2 (.A(n1), .Y(out2));
  sky130_fd_sc_hd__inv_2 l3 (.A(n1), .Y(out3));
endmodule
