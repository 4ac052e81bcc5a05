// Logic of the Kilrow macro: input registers, column select and the analog test chain.
module kr_logic (
  input  logic        CLK,
  input  logic [5:0]  A,
  input  logic        WE,
  input  logic [3:0]  DIN,
  input  logic        TEST_EN,
  input  logic        TCLK,
  input  logic        TSI,
  output logic [5:0]  RA,
  output logic        RWE,
  output logic [3:0]  RDIN,
  output logic [3:0]  CSEL,
  output logic        TSO,
  output logic [15:0] OBS,   // observation gate enables
  output logic [3:0]  CUT,   // cut gate enables
  output logic [3:0]  INJ,   // inject gate enables
  output logic        PARK
);

  logic [5:0] ra_q;
  logic       rwe_q;
  logic [3:0] rdin_q;
  logic [3:0] csel_q;

  kr_input_regs input_regs (
    .CLK  (CLK),
    .A    (A),
    .WE   (WE),
    .DIN  (DIN),
    .RA   (ra_q),
    .RWE  (rwe_q),
    .RDIN (rdin_q),
    .CSEL (csel_q)
  );

  kr_test_chain test_chain (
    .TEST_EN (TEST_EN),
    .TCLK    (TCLK),
    .TSI     (TSI),
    .OBS_EN  (OBS),
    .CUT_EN  (CUT),
    .INJ_EN  (INJ),
    .PARK    (PARK),
    .TSO     (TSO)
  );

  // LINE DRIVERS
  // These lines cross the macro to the decoder, mux and write drivers, so each gets its own buffer cell.
  logic [14:0] line_in, line_out;
  assign line_in = {csel_q, rdin_q, rwe_q, ra_q};
  assign {CSEL, RDIN, RWE, RA} = line_out;

  for (genvar i = 0; i < 15; i++) begin : line
    kr_line_driver driver (.A(line_in[i]), .Y(line_out[i]));
  end

endmodule

// Line buffer that synthesis replaces by a kit buffer cell.
module kr_line_driver (
  input  logic A,
  output logic Y
);

  assign Y = A;

endmodule
