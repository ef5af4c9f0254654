// =============================================================================
// habit_ctrl.sv  HABIT control logic and access phases
// =============================================================================

module habit_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [3:0]  AL,
  output logic        RPH,
  output logic        WPH,
  output logic        DEN,
  output logic [15:0] DQ
);

  // Five delay cells give about 2 ns at tt, and stay between 1 ns and 4 ns
  // from ff_hot to ss_hot.
  localparam int HoldStages = 5;

  logic                ce_latched;
  logic                we_latched;
  logic                read_latched;
  logic                write_latched;
  logic                read_phase_n;
  logic                write_phase_n;
  logic                write_flag;
  logic [HoldStages:0] clk_delayed;

  // ---------------------------------------------------------------------------
  // Input capture
  // ---------------------------------------------------------------------------

  // Latches open while CLK is low, so that the row is decoded before the access
  // phase and holds while RPH or WPH is high.
  always_latch begin
    if (!RST_N) begin
      AL         <= '0;
      ce_latched <= 1'b0;
      we_latched <= 1'b0;
    end else if (!CLK) begin
      AL         <= A;
      ce_latched <= CE;
      we_latched <= WE;
    end
  end

  // data and write flag
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      DQ         <= '0;
      write_flag <= 1'b0;
    end else begin
      DQ         <= D;
      write_flag <= CE & WE;
    end
  end

  // ---------------------------------------------------------------------------
  // Access phases
  // ---------------------------------------------------------------------------

  // latched enables
  assign read_latched  = ce_latched & ~we_latched;
  assign write_latched = ce_latched & we_latched;

  // Clock gates are placed by hand so that synthesis cannot fold CLK into the
  // latch logic and open a glitch path. The inverters drive the decoder and the
  // sense amplifiers' read-phase inputs.
  (* keep *) sg13g2_nand2_1 read_gate    (.Y(read_phase_n),  .A(CLK), .B(read_latched));
  (* keep *) sg13g2_inv_4   read_driver  (.Y(RPH),           .A(read_phase_n));
  (* keep *) sg13g2_nand2_1 write_gate   (.Y(write_phase_n), .A(CLK), .B(write_latched));
  (* keep *) sg13g2_inv_4   write_driver (.Y(WPH),           .A(write_phase_n));

  // ---------------------------------------------------------------------------
  // Write driver enable
  // ---------------------------------------------------------------------------

  // hold delay
  assign clk_delayed[0] = CLK;

  for (genvar i = 0; i < HoldStages; i++) begin : g_hold
    (* keep *) sg13g2_dlygate4sd3_1 stage (.X(clk_delayed[i+1]), .A(clk_delayed[i]));
  end

  // Take the high phase from WPH, not from CLK and the write flag. The flag of a
  // finished write stays set for one clock-to-output delay after the next rising
  // edge and would pulse DEN at the start of a read.
  assign DEN = WPH | (write_flag & clk_delayed[HoldStages]);

endmodule
