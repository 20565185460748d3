// Written by tests/cases/dcalc/make_two_loads.py
module two_loads (in, out1, out2);
  input in;
  output out1;
  output out2;
  wire n1;

  sky130_fd_sc_hd__buf_8 drv (.A(in), .X(n1));
  sky130_fd_sc_hd__inv_2 l1 (.A(n1), .Y(out1));
  sky130_fd_sc_hd__inv_2 l2 (.A(n1), .Y(out2));
endmodule
