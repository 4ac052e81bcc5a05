// Self-checking testbench of kr_logic against its reference model, with a reset test.
`timescale 1ns / 1ps

module kr_logic_tb;

  localparam int RANDOM_ACTIONS = 4000;

  logic        CLK, WE, TEST_EN, TCLK, TSI;
  logic [5:0]  A;
  logic [3:0]  DIN;
  wire  [5:0]  RA;
  wire         RWE;
  wire  [3:0]  RDIN, CSEL;
  wire         TSO;
  wire  [15:0] OBS;
  wire  [3:0]  CUT, INJ;
  wire         PARK;

  kr_logic dut (
    .CLK(CLK), .A(A), .WE(WE), .DIN(DIN), .TEST_EN(TEST_EN), .TCLK(TCLK), .TSI(TSI),
    .RA(RA), .RWE(RWE), .RDIN(RDIN), .CSEL(CSEL), .TSO(TSO),
    .OBS(OBS), .CUT(CUT), .INJ(INJ), .PARK(PARK)
  );

  // REFERENCE MODEL
  logic [5:0]  model_ra;
  logic        model_rwe;
  logic [3:0]  model_rdin;
  logic [23:0] model_chain;

  int failures = 0;
  int checks = 0;
  int seed = 20240601;

  function automatic logic [40:0] outputs();
    return {RA, RWE, RDIN, CSEL, TSO, OBS, CUT, INJ, PARK};
  endfunction

  function automatic logic [40:0] expected();
    logic        open;
    logic [15:0] obs;
    open = TEST_EN & ~TCLK;
    obs  = model_chain[15:0] & {16{open}};
    return {model_ra, model_rwe, model_rdin, 4'b0001 << model_ra[1:0], model_chain[23],
            obs, model_chain[19:16] & {4{open}}, model_chain[23:20] & {4{open}}, ~|obs};
  endfunction

  task automatic check(input string where);
    logic [40:0] got, want;
    got  = outputs();
    want = expected();
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t ns, %s: got %b, expected %b", $time, where, got, want);
    end
  endtask

  // STIMULUS
  task automatic clock_cycle(input logic [5:0] address, input logic write, input logic [3:0] data);
    A = address; WE = write; DIN = data;
    #4 CLK = 1;
    model_ra = address; model_rwe = write; model_rdin = data;
    #1 check("after CLK rising");
    A = ~address; WE = ~write; DIN = ~data;  // hold time is zero: pins move right after the edge
    #4 CLK = 0;
    #1 check("after CLK falling");
  endtask

  task automatic chain_pulse(input logic bit_in);
    TSI = bit_in;
    #4 TCLK = 1;
    if (TEST_EN) model_chain = {model_chain[22:0], bit_in};
    #1 check("TCLK high");
    #4 TCLK = 0;
    #1 check("TCLK low");
  endtask

  task automatic set_test_enable(input logic level);
    TEST_EN = level;
    if (!level) model_chain = '0;
    #1 check(level ? "TEST_EN raised" : "TEST_EN lowered");
  endtask

  task automatic shift_word(input logic [23:0] word);
    for (int i = 23; i >= 0; i--) chain_pulse(word[i]);
  endtask

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // RESET TEST
  int reset_unknowns;

  task automatic reset_test();
    logic [40:0] got;
    CLK = 0; TCLK = 0; TSI = 0; A = 6'b101101; WE = 0; DIN = 4'b0110;
    TEST_EN = 0;
    #5 CLK = 1;
    #1 got = outputs();
    reset_unknowns = 0;
    for (int i = 0; i < 41; i++)
      if ($isunknown(got[i])) reset_unknowns++;
    model_ra = A; model_rwe = WE; model_rdin = DIN; model_chain = '0;
    check("after reset");
    #4 CLK = 0;
    #1;
  endtask

  // DIRECTED SEQUENCES
  task automatic walking_token();
    set_test_enable(0);
    set_test_enable(1);
    chain_pulse(1);
    for (int position = 0; position < 24; position++) begin
      if (position < 16)
        expect_true(OBS == 16'(1) << position && CUT == 0 && INJ == 0 && !PARK, $sformatf("token at OBS[%0d]", position));
      else if (position < 20)
        expect_true(OBS == 0 && CUT == 4'(1) << (position - 16) && INJ == 0 && PARK, $sformatf("token at CUT[%0d]", position - 16));
      else
        expect_true(OBS == 0 && CUT == 0 && INJ == 4'(1) << (position - 20) && PARK, $sformatf("token at INJ[%0d]", position - 20));
      expect_true(TSO == (position == 23), "TSO with the token");
      chain_pulse(0);
    end
    expect_true(model_chain == 0 && OBS == 0 && CUT == 0 && INJ == 0 && !TSO, "token shifted out");
  endtask

  task automatic offset_patterns();
    for (int k = 0; k < 4; k++) begin
      logic [23:0] word;
      word = (24'(1) << (16 + k)) | (24'(1) << (20 + k));
      shift_word(word);
      expect_true(CUT == 4'(1) << k && INJ == 4'(1) << k && OBS == 0 && PARK, $sformatf("offset pattern %0d", k));
    end
  endtask

  task automatic asynchronous_clear();
    shift_word(24'hA5C3F0);
    #2 TEST_EN = 0;
    model_chain = '0;
    #0.1 check("clear without TCLK");
    #2 set_test_enable(1);
    chain_pulse(1);
    #2 TCLK = 1;
    #1 TEST_EN = 0;  // cleared while TCLK is held high
    model_chain = '0;
    #1 check("clear with TCLK high");
    #2 TCLK = 0;
    #1 check("TCLK low after clear");
    set_test_enable(1);
  endtask

  task automatic serial_output();
    logic [23:0] word, seen;
    word = 24'($random(seed));
    shift_word(word);
    for (int i = 23; i >= 0; i--) begin
      seen[i] = TSO;
      chain_pulse(0);
    end
    expect_true(seen == word, $sformatf("TSO returned %h for %h", seen, word));
  endtask

  // Flops start from random states with TEST_EN high, as after a power-up.
  logic [23:0] power_up_state;

  task automatic random_power_up();
    logic [23:0] state;
    state = 24'($random(seed)) | 24'h1;
    power_up_state = state;
    force dut.test_chain.chain = power_up_state;
    #1 release dut.test_chain.chain;
    model_chain = state;
    #1 check("random power-up state");
    for (int i = 0; i < 24; i++) begin
      expect_true(TSO == model_chain[23], "TSO while flushing a random state");
      chain_pulse(0);
    end
    expect_true(OBS == 0 && CUT == 0 && INJ == 0 && PARK && !TSO, "random state flushed by 24 zeros");
    state = 24'($random(seed));
    power_up_state = state;
    force dut.test_chain.chain = power_up_state;
    #1 release dut.test_chain.chain;
    model_chain = state;
    set_test_enable(0);
    expect_true(OBS == 0 && CUT == 0 && INJ == 0 && PARK && !TSO, "random state cleared by TEST_EN low");
    set_test_enable(1);
  endtask

  // RANDOM SEQUENCE
  task automatic random_actions();
    for (int i = 0; i < RANDOM_ACTIONS; i++) begin
      int choice;
      choice = $unsigned($random(seed)) % 16;
      if (choice < 7)
        clock_cycle(6'($random(seed)), 1'($random(seed)), 4'($random(seed)));
      else if (choice < 15)
        chain_pulse(($unsigned($random(seed)) % 4) == 0);
      else
        set_test_enable(!TEST_EN);
    end
    set_test_enable(1);
  endtask

  initial begin
    reset_test();
    $display("reset_unknowns = %0d", reset_unknowns);

    for (int address = 0; address < 64; address++)
      clock_cycle(6'(address), address[0], 4'(address * 5));
    set_test_enable(1);
    walking_token();
    offset_patterns();
    asynchronous_clear();
    serial_output();
    random_power_up();
    random_actions();

    $display("checks made %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
