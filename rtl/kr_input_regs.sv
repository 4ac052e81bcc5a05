// Address, write enable and write data registered on CLK rising, with the column select decode.
module kr_input_regs (
  input  logic       CLK,
  input  logic [5:0] A,
  input  logic       WE,
  input  logic [3:0] DIN,
  output logic [5:0] RA,
  output logic       RWE,
  output logic [3:0] RDIN,
  output logic [3:0] CSEL   // one-hot of RA[1:0]
);

  // No reset: every register loads a driven pin on the first CLK edge
  always_ff @(posedge CLK) begin
    RA   <= A;
    RWE  <= WE;
    RDIN <= DIN;
  end

  assign CSEL = 4'b0001 << RA[1:0];

endmodule
