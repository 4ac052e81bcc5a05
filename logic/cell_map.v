// Kit cells behind the line drivers and the gate window of the logic.
module kr_line_driver (
  input  A,
  output Y
);

  sky130_fd_sc_hd__buf_2 buffer (.A(A), .X(Y));

endmodule

// Drives the 24 gate enables, fast enough to close them before a chain bit moves
module kr_gate_driver (
  input  TCLK,
  input  TEST_EN,
  output OPEN
);

  sky130_fd_sc_hd__nor2b_4 gate (.A(TCLK), .B_N(TEST_EN), .Y(OPEN));

endmodule
