// Test chain that steps the observation, cut and inject gates of the analog test port.
module kr_test_chain (
  input  logic        TEST_EN,  // low clears the chain
  input  logic        TCLK,
  input  logic        TSI,
  output logic [15:0] OBS_EN,
  output logic [3:0]  CUT_EN,
  output logic [3:0]  INJ_EN,
  output logic        PARK,     // bus held at ground
  output logic        TSO
);

  // TSI -> OBS[0..15] -> CUT[0..3] -> INJ[0..3] -> TSO
  logic [23:0] chain;

  always_ff @(posedge TCLK or negedge TEST_EN) begin
    if (!TEST_EN)
      chain <= '0;
    else
      chain <= {chain[22:0], TSI};
  end

  // GATE ENABLES
  // Every gate is off while TCLK is high, so none is on while the chain shifts. The window
  // must shut before a chain bit moves after TCLK rises, so gate_open gets its own strong cell.
  logic gate_open;
  kr_gate_driver gate_driver (.TCLK(TCLK), .TEST_EN(TEST_EN), .OPEN(gate_open));

  assign OBS_EN = chain[15:0]  & {16{gate_open}};
  assign CUT_EN = chain[19:16] & {4{gate_open}};
  assign INJ_EN = chain[23:20] & {4{gate_open}};
  assign PARK   = ~|OBS_EN;
  assign TSO    = chain[23];

endmodule

// Gate window that synthesis replaces by one strong kit cell.
module kr_gate_driver (
  input  logic TCLK,
  input  logic TEST_EN,
  output logic OPEN
);

  assign OPEN = TEST_EN & ~TCLK;

endmodule
