// =============================================================================
// habit_tb.sv  Self-checking testbench of the control logic
// =============================================================================

`timescale 1ns / 1ps

module habit_tb;

  localparam real Period       = 10.0;
  localparam real Half         = 5.0;
  localparam real HoldMin      = 1.0;
  localparam real HoldMax      = 4.0;
  localparam real StopTime     = 200.0;
  localparam int  Rows         = 16;
  localparam int  HoldStages   = 5;
  localparam int  RandomCycles = 4000;
  localparam int  ShownFails   = 20;
  localparam int  FewestReads  = 1000;

  typedef struct packed {
    logic        ce;
    logic        we;
    logic [3:0]  address;
    logic [15:0] data;
  } command_t;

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

  wire [3:0]  AL  = macro.AL;
  wire        RPH = macro.RPH;
  wire        WPH = macro.WPH;
  wire        DEN = macro.DEN;
  wire [15:0] DQ  = macro.DQ;

  // ---------------------------------------------------------------------------
  // Hold chain timing
  // ---------------------------------------------------------------------------

  // Every other cell runs at zero delay. The hold chain alone is annotated,
  // because its delay is what keeps DEN on after WPH falls and off at the
  // start of a read.
  for (genvar stage = 0; stage < HoldStages; stage++) begin : g_annotate
    initial begin
      string sdf_file;
      if (!$value$plusargs("sdf=%s", sdf_file))
        $fatal(1, "no +sdf= file for the hold chain");
      $sdf_annotate(sdf_file, macro.control.g_hold[stage].stage);
    end
  end

  // ---------------------------------------------------------------------------
  // Failures
  // ---------------------------------------------------------------------------

  int failures;
  int reads_compared;

  task automatic fail(string what);
    failures++;
    if (failures <= ShownFails)
      $display("FAIL %0.2f ns: %s", $realtime, what);
  endtask

  // Bits the scoreboard does not know are left out. Unknown bits are found by
  // reduction XOR throughout, because $isunknown returned 1 for known vectors
  // under Icarus 13.
  function automatic bit differs(logic [15:0] expected, logic [15:0] actual);
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (^expected[bit_index] !== 1'bx && actual[bit_index] !== expected[bit_index])
        return 1'b1;
    return 1'b0;
  endfunction

  // ---------------------------------------------------------------------------
  // Scoreboard
  // ---------------------------------------------------------------------------

  logic [15:0] expected_cells [Rows];
  logic [15:0] expected_q;

  initial begin
    for (int row = 0; row < Rows; row++)
      expected_cells[row] = 'x;
    expected_q = 'x;
  end

  task automatic check_cycle(command_t command, bit in_reset, bit read, bit write);
    #1.0;
    if (RPH !== read)  fail($sformatf("RPH %b in a cycle that expects %b", RPH, read));
    if (WPH !== write) fail($sformatf("WPH %b in a cycle that expects %b", WPH, write));
    if (DEN !== write) fail($sformatf("DEN %b in a cycle that expects %b", DEN, write));
    if (in_reset) begin
      if (AL !== 4'd0)  fail($sformatf("AL %h in reset", AL));
      if (DQ !== 16'd0) fail($sformatf("DQ %h in reset", DQ));
    end else begin
      if (AL !== command.address) fail($sformatf("AL %h for address %h", AL, command.address));
      if (DQ !== command.data)    fail($sformatf("DQ %h for data %h", DQ, command.data));
    end

    // Q at the end of the cycle
    #(Period - 1.1);
    if (differs(expected_q, Q))
      fail($sformatf("Q %h, expected %h", Q, expected_q));
    if (read && ^expected_q !== 1'bx)
      reads_compared++;
  endtask

  // Called at each rising edge with the command that the edge takes.
  task automatic take(command_t command);
    bit in_reset = (RST_N !== 1'b1);
    bit read     = !in_reset && command.ce && !command.we;
    bit write    = !in_reset && command.ce && command.we;

    if (write) expected_cells[command.address] = command.data;
    if (read)  expected_q = expected_cells[command.address];
    fork
      check_cycle(command, in_reset, read, write);
    join_none
  endtask

  // ---------------------------------------------------------------------------
  // Phase rules
  // ---------------------------------------------------------------------------
  // Judged 1 ps after each change, once the zero-delay cells have settled, so
  // that their ordering inside one time step is never taken for a glitch. A
  // rule counts once each time it starts to fail.

  localparam real Settle = 0.001;

  localparam int UnknownOutput   = 0;
  localparam int BothPhases      = 1;
  localparam int AddressMoved    = 2;
  localparam int WriteWithoutDen = 3;
  localparam int DenInRead       = 4;
  localparam int DenWithoutWrite = 5;
  localparam int PhaseClockLow   = 6;
  localparam int Rules           = 7;

  function automatic string rule_name(int rule);
    case (rule)
      UnknownOutput:   return "unknown output";
      BothPhases:      return "RPH and WPH together";
      AddressMoved:    return "AL moved under a phase";
      WriteWithoutDen: return "WPH without DEN";
      DenInRead:       return "DEN during RPH";
      DenWithoutWrite: return "DEN rose without WPH";
      default:         return "phase with CLK low";
    endcase
  endfunction

  bit         rules_on;
  bit         broken      [Rules];
  bit         was_broken  [Rules];
  int         rule_count  [Rules];
  logic [3:0] last_al;
  logic       last_access;
  logic       last_den;

  task automatic judge_rules();
    broken[UnknownOutput]   = ^{AL, RPH, WPH, DEN, DQ} === 1'bx;
    broken[BothPhases]      = RPH && WPH;
    broken[AddressMoved]    = (RPH || WPH) && last_access && AL !== last_al;
    broken[WriteWithoutDen] = WPH && !DEN;
    broken[DenInRead]       = RPH && DEN;
    broken[DenWithoutWrite] = DEN && !last_den && !WPH;
    broken[PhaseClockLow]   = (RPH || WPH) && !CLK;
    for (int rule = 0; rule < Rules; rule++) begin
      if (broken[rule] && !was_broken[rule]) begin
        rule_count[rule]++;
        fail($sformatf("phase rule: %s (AL %h RPH %b WPH %b DEN %b DQ %h CLK %b)",
                       rule_name(rule), AL, RPH, WPH, DEN, DQ, CLK));
      end
      was_broken[rule] = broken[rule];
    end
    last_al     = AL;
    last_access = RPH || WPH;
    last_den    = DEN;
  endtask

  initial begin
    last_al     = '0;
    last_access = 1'b0;
    last_den    = 1'b0;
    #1.0;
    rules_on = 1'b1;
    judge_rules();
  end

  always @(AL, RPH, WPH, DEN, DQ, CLK) begin
    if (rules_on) begin
      #(Settle);
      judge_rules();
    end
  end

  // ---------------------------------------------------------------------------
  // DEN hold
  // ---------------------------------------------------------------------------

  real wph_fall;
  real hold_min = 1.0e9;
  real hold_max = 0.0;
  int  holds;

  always @(negedge WPH) begin
    if (RST_N === 1'b1 && $realtime > 0) begin
      wph_fall = $realtime;
      fork
        begin
          #(HoldMax);
          if (DEN !== 1'b0) fail("DEN still high 4 ns after WPH fell");
        end
      join_none
    end
  end

  always @(negedge DEN) begin
    if (RST_N === 1'b1 && $realtime > 0) begin
      real hold;
      hold = $realtime - wph_fall;
      holds++;
      if (hold < hold_min) hold_min = hold;
      if (hold > hold_max) hold_max = hold;
      if (hold < HoldMin || hold > HoldMax)
        fail($sformatf("DEN held %0.2f ns after WPH", hold));
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  int unsigned seed = 32'h4ab1c0de;

  function automatic int unsigned draw(int unsigned span);
    return $urandom(seed) % span;
  endfunction

  function automatic logic [15:0] word();
    return 16'($urandom(seed));
  endfunction

  // Entered at a rising edge. The inputs move at a random time after it, and
  // the next rising edge takes them.
  task automatic issue(command_t command);
    real change;
    change = 0.5 + (draw(70) / 10.0);
    fork
      begin
        #(change);
        CE = command.ce;
        WE = command.we;
        A  = command.address;
        D  = command.data;
      end
      begin
        #(Half);
        CLK = 1'b0;
      end
    join
    #(Period - (change > Half ? change : Half));
    CLK = 1'b1;
    take(command);
  endtask

  function automatic command_t make_command(logic ce, logic we, logic [3:0] address,
                                            logic [15:0] data);
    command_t command;
    command.ce      = ce;
    command.we      = we;
    command.address = address;
    command.data    = data;
    return command;
  endfunction

  function automatic command_t write_command(int row, logic [15:0] data);
    return make_command(1'b1, 1'b1, 4'(row), data);
  endfunction

  function automatic command_t read_command(int row);
    return make_command(1'b1, 1'b0, 4'(row), word());
  endfunction

  function automatic command_t idle_command();
    return make_command(1'b0, 1'(draw(2)), 4'(draw(Rows)), word());
  endfunction

  function automatic command_t random_command();
    int pick;
    pick = draw(100);
    if (pick < 10)      return idle_command();
    else if (pick < 55) return read_command(draw(Rows));
    else                return write_command(draw(Rows), word());
  endfunction

  // Reset edges fall in the low phase of the cycle that has just begun.
  task automatic reset_after_access(logic level);
    fork
      begin
        #(Half + 1.0);
        RST_N = level;
      end
    join_none
  endtask

  task automatic read_all();
    for (int row = 0; row < Rows; row++)
      issue(read_command(row));
  endtask

  task automatic write_all(logic [15:0] base);
    for (int row = 0; row < Rows; row++)
      issue(write_command(row, base ^ {4{4'(row)}}));
  endtask

  // ---------------------------------------------------------------------------
  // Sequences
  // ---------------------------------------------------------------------------

  initial begin
    CLK   = 1'b0;
    RST_N = 1'bx;
    CE    = 1'b0;
    WE    = 1'b0;
    A     = '0;
    D     = '0;

    // A write inside the power-up reset does nothing. Reset falls after time 0
    // so that the asynchronous resets see an edge.
    #0.5;
    RST_N = 1'b0;
    #(Half - 0.5);
    CLK = 1'b1;
    take(idle_command());
    issue(write_command(15, 16'hffff));
    reset_after_access(1'b1);
    issue(idle_command());

    // every row, then every row inverted
    write_all(16'h5555);
    read_all();
    write_all(16'haaaa);
    for (int row = Rows - 1; row >= 0; row--)
      issue(read_command(row));

    // back-to-back writes to neighbouring rows
    issue(write_command(3, 16'h1234));
    issue(write_command(4, 16'hedcb));
    issue(read_command(3));
    issue(read_command(4));
    issue(write_command(4, 16'h0f0f));
    issue(write_command(3, 16'hf0f0));
    issue(read_command(4));
    issue(read_command(3));
    for (int row = 0; row < Rows - 1; row++) begin
      issue(write_command(row, word()));
      issue(write_command(row + 1, word()));
    end
    read_all();

    // read straight after a write
    for (int row = 0; row < Rows; row++) begin
      issue(write_command(row, word()));
      issue(read_command(row));
      issue(read_command(Rows - 1 - row));
      issue(write_command(row, word()));
      issue(read_command(row));
    end

    // CE low, then everything still there
    repeat (12) issue(idle_command());
    read_all();
    repeat (3) issue(idle_command());

    // reset between accesses keeps the cells and Q
    issue(read_command(6));
    reset_after_access(1'b0);
    repeat (3) issue(write_command(draw(Rows), word()));
    reset_after_access(1'b1);
    issue(idle_command());
    read_all();

    // Reset during a write ends WPH and DEN at once. The row being written and
    // row 0, which AL clears to as the word line closes, are unknown after it.
    issue(write_command(7, 16'h7777));
    fork
      begin
        #2.0;
        RST_N = 1'b0;
        #0.05;
        if (WPH !== 1'b0 || DEN !== 1'b0)
          fail($sformatf("WPH %b DEN %b after reset during a write", WPH, DEN));
      end
    join_none
    expected_cells[7] = 'x;
    expected_cells[0] = 'x;
    issue(write_command(8, 16'h8888));
    reset_after_access(1'b1);
    issue(write_command(7, 16'h0777));
    issue(write_command(0, 16'h0000));
    read_all();

    // clock stopped low after a write
    issue(write_command(9, 16'h9999));
    #(Half);
    CLK = 1'b0;
    #(1.0);
    CE = 1'b0;
    #(StopTime);
    if (DEN !== 1'b0 || WPH !== 1'b0)
      fail($sformatf("DEN %b WPH %b with the clock stopped", DEN, WPH));
    CLK = 1'b1;
    take(make_command(1'b0, WE, A, D));
    issue(read_command(9));
    issue(read_command(8));

    // random traffic with a reset now and then
    for (int cycle = 0; cycle < RandomCycles; cycle++) begin
      if (draw(200) == 0) begin
        reset_after_access(1'b0);
        repeat (1 + draw(3)) issue(random_command());
        reset_after_access(1'b1);
      end
      issue(random_command());
    end
    read_all();
    issue(idle_command());
    #(Period);

    // results
    if (reads_compared < FewestReads)
      fail($sformatf("only %0d reads compared", reads_compared));
    if (holds < 100)
      fail($sformatf("only %0d DEN holds measured", holds));
    $display("reads compared: %0d, DEN holds: %0d, from %0.2f ns to %0.2f ns after WPH",
             reads_compared, holds, hold_min, hold_max);
    for (int rule = 0; rule < Rules; rule++)
      $display("phase rule, %s: %0d", rule_name(rule), rule_count[rule]);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "the bench did not reach its end");
  end

endmodule
