// =============================================================================
// habit_macro_model.sv  HABIT macro model around the control logic
// =============================================================================

module habit_macro_model (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  localparam int Rows = 16;

  logic [3:0]  AL;
  logic        RPH;
  logic        WPH;
  logic        DEN;
  logic [15:0] DQ;

  logic [15:0] cells [Rows];

  habit_ctrl control (
    .CLK   (CLK),
    .RST_N (RST_N),
    .CE    (CE),
    .WE    (WE),
    .A     (A),
    .D     (D),
    .AL    (AL),
    .RPH   (RPH),
    .WPH   (WPH),
    .DEN   (DEN),
    .DQ    (DQ)
  );

  // ---------------------------------------------------------------------------
  // Power-up
  // ---------------------------------------------------------------------------

  // The cells hold no known charge at power-up. The sense amplifiers' output
  // latches have no reset and settle at either level, so Q starts at an
  // arbitrary fixed word instead of X.
  initial begin
    for (int row = 0; row < Rows; row++)
      cells[row] = 'x;
    Q = 16'h5a3c;
  end

  // ---------------------------------------------------------------------------
  // Write
  // ---------------------------------------------------------------------------

  // The row is selected while WPH is high and takes the write bitlines as the
  // word line closes. DEN must still drive them then, or the cell keeps the
  // parked level. A row moving under WPH writes part of two rows.
  logic       write_open;
  logic       write_lost;
  logic [3:0] write_row;

  initial begin
    write_open = 1'b0;
    write_lost = 1'b0;
  end

  always @(WPH) begin
    if (WPH === 1'b1 && !write_open) begin
      write_open = 1'b1;
      write_lost = 1'b0;
      write_row  = AL;
    end else if (WPH === 1'bx || WPH === 1'bz) begin
      write_open = 1'b1;
      write_lost = 1'b1;
      write_row  = AL;
    end else if (WPH === 1'b0 && write_open) begin
      write_open = 1'b0;
      if (write_lost || AL !== write_row || DEN !== 1'b1 || ^DQ === 1'bx) begin
        if (^write_row !== 1'bx) cells[write_row] = 'x;
        if (^AL !== 1'bx)        cells[AL]        = 'x;
        if (^write_row === 1'bx || ^AL === 1'bx)
          for (int row = 0; row < Rows; row++)
            cells[row] = 'x;
      end else begin
        cells[write_row] = DQ;
      end
    end
  end

  always @(AL) begin
    if (write_open) write_lost = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Read
  // ---------------------------------------------------------------------------

  // The latches fire during RPH and hold Q from its falling edge until the
  // next read. An RPH that is unknown from time 0 is the simulator's start,
  // not a read, so only a change opens one.
  logic       read_open;
  logic       read_lost;
  logic [3:0] read_row;

  initial begin
    read_open = 1'b0;
    read_lost = 1'b0;
  end

  always @(RPH) begin
    if (RPH === 1'b1 && !read_open) begin
      read_open = 1'b1;
      read_lost = 1'b0;
      read_row  = AL;
    end else if (RPH === 1'bx || RPH === 1'bz) begin
      read_open = 1'b1;
      read_lost = 1'b1;
    end else if (RPH === 1'b0 && read_open) begin
      read_open = 1'b0;
      if (read_lost || WPH !== 1'b0 || AL !== read_row || ^read_row === 1'bx)
        Q = 'x;
      else
        Q = cells[read_row];
    end
  end

  always @(AL) begin
    if (read_open) read_lost = 1'b1;
  end

  always @(posedge WPH) begin
    if (read_open) read_lost = 1'b1;
  end

endmodule
