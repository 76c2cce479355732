module top (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
endmodule
