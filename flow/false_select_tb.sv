// =============================================================================
// false_select_tb.sv  Routed control logic against false row selects
// =============================================================================

`timescale 1ns/1ps

module false_select_tb;

  localparam real Period = 10.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'h0000;
  wire  [3:0]  al;
  wire         rph;
  wire         wph;
  wire         den;
  wire  [15:0] dq;

  habit_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .A(a), .D(d),
    .AL(al), .RPH(rph), .WPH(wph), .DEN(den), .DQ(dq)
  );

  // ---------------------------------------------------------------------------
  // Annotation
  // ---------------------------------------------------------------------------

  string sdf;

  initial begin
    if (!$value$plusargs("sdf=%s", sdf)) begin
      $display("error: no +sdf= file given");
      $finish_and_return(2);
    end
    $sdf_annotate(sdf, dut);
  end

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  int  false_selects = 0;
  int  missed_phases = 0;
  int  reads = 0;
  int  writes = 0;
  bit  armed = 1'b0;
  bit  expect_read = 1'b0;
  bit  expect_write = 1'b0;
  logic [3:0] expect_row = 4'd0;
  int  read_pulses = 0;
  int  write_pulses = 0;
  real clock_rise = 0.0;
  real clock_fall = 0.0;
  real phase_delay = 0.0;
  real den_hold = 0.0;

  task automatic fault(input string what);
    false_selects++;
    $display("%10.3f ns  false select: %s", $realtime, what);
  endtask

  // Each rising CLK edge closes the last cycle and opens the next one.
  task automatic close_cycle();
    if (expect_read  && read_pulses  == 0) begin
      missed_phases++;
      $display("%10.3f ns  missed read of row %0d", $realtime, expect_row);
    end
    if (expect_write && write_pulses == 0) begin
      missed_phases++;
      $display("%10.3f ns  missed write of row %0d", $realtime, expect_row);
    end
    if (read_pulses  > (expect_read  ? 1 : 0)) fault($sformatf("%0d RPH pulses in the cycle", read_pulses));
    if (write_pulses > (expect_write ? 1 : 0)) fault($sformatf("%0d WPH pulses in the cycle", write_pulses));
    read_pulses  = 0;
    write_pulses = 0;
  endtask

  always @(negedge clk) clock_fall = $realtime;

  always @(posedge clk) begin
    clock_rise = $realtime;
    if (armed) close_cycle();
    expect_read  = rst_n && ce && !we;
    expect_write = rst_n && ce && we;
    expect_row   = a;
  end

  always @(rph) begin
    if (armed && rph !== 1'b0 && rph !== 1'b1) fault("RPH unknown");
    if (armed && rph === 1'b1) begin
      read_pulses++;
      if (al !== expect_row) fault($sformatf("RPH rose on row %0d, expected %0d", al, expect_row));
      if (den === 1'b1) fault("RPH rose while DEN was still high");
    end
  end

  always @(wph) begin
    if (armed && wph !== 1'b0 && wph !== 1'b1) fault("WPH unknown");
    if (armed && wph === 1'b1) begin
      write_pulses++;
      phase_delay = $realtime - clock_rise;
      if (al !== expect_row) fault($sformatf("WPH rose on row %0d, expected %0d", al, expect_row));
    end
  end

  always @(den) begin
    if (armed && den !== 1'b0 && den !== 1'b1) fault("DEN unknown");
    if (armed && den === 1'b1 && wph !== 1'b1) fault("DEN rose without WPH");
    if (armed && den === 1'b0 && !clk) den_hold = $realtime - clock_fall;
  end

  always @(al) begin
    if (armed && (rph !== 1'b0 || wph !== 1'b0)) fault($sformatf("AL moved to %0d while a phase was high", al));
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // Inputs move either early or late in the high phase, at the input delays
  // of the constraints.
  task automatic cycle(input bit enable, input bit write, input logic [3:0] row,
                       input logic [15:0] data, input real skew);
    @(posedge clk);
    #(skew);
    ce = enable;
    we = write;
    a  = row;
    d  = data;
  endtask

  task automatic clock_cycles(input int count);
    repeat (count) begin
      #(Period / 2) clk = 1'b1;
      #(Period / 2) clk = 1'b0;
    end
  endtask

  initial begin
    fork
      clock_cycles(3);
      begin
        #(Period * 2 + 1.0) rst_n = 1'b1;
      end
    join

    armed = 1'b1;
    fork
      clock_cycles(14);
      begin
        cycle(1, 1, 4'd3,  16'h5555, 0.5);   // write row 3
        cycle(1, 1, 4'd4,  16'hAAAA, 3.0);   // write row 4
        cycle(1, 0, 4'd4,  16'h0000, 0.5);   // read row 4 after the write
        cycle(1, 0, 4'd3,  16'h0000, 3.0);   // read row 3
        cycle(1, 1, 4'd12, 16'hFFFF, 3.0);   // write row 12
        cycle(1, 0, 4'd12, 16'h0000, 0.5);   // read after write
        cycle(1, 1, 4'd3,  16'h0F0F, 0.5);   // write row 3 again
        cycle(1, 1, 4'd4,  16'hF0F0, 0.5);   // write row 4, early inputs
        cycle(0, 0, 4'd15, 16'h0000, 0.5);   // idle with a moving address
        cycle(1, 0, 4'd0,  16'h0000, 3.0);   // read row 0
        cycle(1, 1, 4'd15, 16'h1234, 0.5);   // write row 15
        cycle(1, 1, 4'd0,  16'h4321, 3.0);   // write row 0
        cycle(1, 1, 4'd5,  16'h5A5A, 0.5);   // last write before the stop
      end
    join

    // The clock stops low after a write. DEN must release on its own, and an
    // address moving through the open latches must raise no phase.
    #(20.0) a = 4'd9;
    #(20.0) a = 4'd10;
    #(20.0) ce = 1'b1; we = 1'b1; a = 4'd11;

    fork
      clock_cycles(3);
      begin
        cycle(1, 0, 4'd11, 16'h0000, 0.5);   // read the row written on restart
        cycle(0, 0, 4'd0,  16'h0000, 0.5);
      end
    join
    close_cycle();

    if (den !== 1'b0) fault("DEN high at the end");

    // annotation evidence
    $display("phase delay %.3f ns, DEN hold %.3f ns", phase_delay, den_hold);
    $display("false_selects = %0d", false_selects);
    $display("missed_phases = %0d", missed_phases);
    $finish;
  end

endmodule
