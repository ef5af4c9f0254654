// =============================================================================
// habit_reset_tb.sv  Reset test of the control logic in Icarus
// =============================================================================

`timescale 1ns / 1ps

module habit_reset_tb;

  localparam real Period = 10.0;
  localparam real Half   = 5.0;

  logic        CLK;
  logic        RST_N;
  logic        CE;
  logic        WE;
  logic [3:0]  A;
  logic [15:0] D;
  wire  [15:0] Q;

  habit_macro_model macro (
    .CLK   (CLK),
    .RST_N (RST_N),
    .CE    (CE),
    .WE    (WE),
    .A     (A),
    .D     (D),
    .Q     (Q)
  );

  int unsigned seed = 32'h1d2c3b4a;
  int          unknown_bits;
  int          checks;

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------

  function automatic int count_unknown(logic [38:0] outputs);
    int count = 0;
    for (int bit_index = 0; bit_index < 39; bit_index++)
      if (^outputs[bit_index] === 1'bx) count++;
    return count;
  endfunction

  task automatic check(string when);
    int count;
    count = count_unknown({macro.AL, macro.RPH, macro.WPH, macro.DEN, macro.DQ, Q});
    checks++;
    unknown_bits += count;
    if (count > 0)
      $display("FAIL %0.2f ns: %0d unknown output bits %s (AL %b RPH %b WPH %b DEN %b DQ %b Q %b)",
               $realtime, count, when, macro.AL, macro.RPH, macro.WPH, macro.DEN, macro.DQ, Q);
  endtask

  task automatic random_inputs();
    CE = 1'($urandom(seed));
    WE = 1'($urandom(seed));
    A  = 4'($urandom(seed));
    D  = 16'($urandom(seed));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    CLK   = 'x;
    RST_N = 'x;
    CE    = 'x;
    WE    = 'x;
    A     = 'x;
    D     = 'x;

    // reset from power-up with every input unknown
    #0.5;
    RST_N = 1'b0;
    #(Period);
    check("in reset, inputs and clock unknown");

    // clock running, inputs unknown
    repeat (4) begin
      CLK = 1'b1;
      #(Half);
      check("in reset, inputs unknown, clock high");
      CLK = 1'b0;
      #(Half);
      check("in reset, inputs unknown, clock low");
    end

    // clock running, inputs random
    repeat (8) begin
      random_inputs();
      CLK = 1'b1;
      #(Half);
      check("in reset, inputs random, clock high");
      random_inputs();
      CLK = 1'b0;
      #(Half);
      check("in reset, inputs random, clock low");
    end

    // Released with the clock low. Only CE must then be known, low, for the
    // idle cycles that follow.
    CE = 1'b0;
    #1.0;
    RST_N = 1'b1;
    #1.0;
    check("after release");
    repeat (8) begin
      WE = 1'($urandom(seed));
      A  = 4'($urandom(seed));
      D  = 16'($urandom(seed));
      #(Half - 2.0);
      CLK = 1'b1;
      #1.0;
      check("idle after reset, clock high");
      #(Half - 1.0);
      CLK = 1'b0;
      #2.0;
      check("idle after reset, clock low");
    end

    $display("reset checks: %0d, each of 39 output bits", checks);
    $display("unknown_after_reset = %0d", unknown_bits);
    $finish;
  end

  initial begin
    #10us;
    $fatal(1, "the reset test did not reach its end");
  end

endmodule
