// Written by tests/cases/reduce/make_trees.py
module balanced (in, out1, out2, out3, out4, out5, out6, out7, out8, out9, out10, out11, out12, out13, out14, out15, out16);
  input in;
  output out1;
  output out2;
  output out3;
  output out4;
  output out5;
  output out6;
  output out7;
  output out8;
  output out9;
  output out10;
  output out11;
  output out12;
  output out13;
  output out14;
  output out15;
  output out16;
  wire n1;

  sky130_fd_sc_hd__buf_8 drv (.A(in), .X(n1));
  sky130_fd_sc_hd__inv_2 l1 (.A(n1), .Y(out1));
  sky130_fd_sc_hd__inv_2 l2 (.A(n1), .Y(out2));
  sky130_fd_sc_hd__inv_2 l3 (.A(n1), .Y(out3));
  sky130_fd_sc_hd__inv_2 l4 (.A(n1), .Y(out4));
  sky130_fd_sc_hd__inv_2 l5 (.A(n1), .Y(out5));
  sky130_fd_sc_hd__inv_2 l6 (.A(n1), .Y(out6));
  sky130_fd_sc_hd__inv_2 l7 (.A(n1), .Y(out7));
  sky130_fd_sc_hd__inv_2 l8 (.A(n1), .Y(out8));
  sky130_fd_sc_hd__inv_2 l9 (.A(n1), .Y(out9));
  sky130_fd_sc_hd__inv_2 l10 (.A(n1), .Y(out10));
  sky130_fd_sc_hd__inv_2 l11 (.A(n1), .Y(out11));
  sky130_fd_sc_hd__inv_2 l12 (.A(n1), .Y(out12));
  sky130_fd_sc_hd__inv_2 l13 (.A(n1), .Y(out13));
  sky130_fd_sc_hd__inv_2 l14 (.A(n1), .Y(out14));
  sky130_fd_sc_hd__inv_2 l15 (.A(n1), .Y(out15));
  sky130_fd_sc_hd__inv_2 l16 (.A(n1), .Y(out16));
endmodule
