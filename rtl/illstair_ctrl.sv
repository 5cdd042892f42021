`timescale 1ns / 1ps

module illstair_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp,
    output logic [31:0] sel_c,
    output logic [63:0] sel_f,
    output logic        rst_pix,
    output logic        tx_pix,
    output logic        shs,
    output logic        clp,
    output logic        az1,
    output logic        az2,
    output logic        hold,
    output logic [4:0]  dc,
    output logic [5:0]  df,
    output logic [9:0]  d,
    output logic        valid
);

  // phase lengths in clock cycles
  localparam int SampleCycles = 40;
  localparam int CoarseCycles = 32;
  localparam int TransCycles  = 8;
  localparam int FineCycles   = 64;
  localparam int EndCycles    = 8;

  // sample phase strobes, cycle numbers within the phase. The auto-zero releases 18 cycles
  // after the pixel's reset, once its line and the clamped VS have settled to 0.1 LSB, because
  // whatever VS - VR is at that release stays the comparator's zero for the whole conversion.
  localparam int RstPixOff = 8;
  localparam int Az1Off    = 26;
  localparam int Az2Off    = 27;
  localparam int ClpOff    = 28;
  localparam int TxOn      = 29;
  localparam int TxOff     = 34;
  localparam int ShsOff    = 38;

  // end phase events
  localparam int FineRest  = 2;
  localparam int HoldClose = 5;

  localparam logic [31:0] CoarseTop  = 32'h8000_0000;
  localparam logic [63:0] FineTop    = 64'h8000_0000_0000_0000;
  localparam logic [63:0] FineRestTap = 64'h0000_0000_0001_0000;

  typedef enum logic [2:0] {
    Idle,
    Sample,
    Coarse,
    Trans,
    Fine,
    Finish
  } phase_t;

  phase_t     phase;
  logic [6:0] count;
  logic [5:0] level;
  logic       coarse_trip;
  logic       coarse_seen;
  logic       fine_trip;
  logic       fine_seen;
  logic [4:0] coarse_level_q;
  logic [5:0] fine_level_q;

  logic last_of_phase;
  always_comb begin
    case (phase)
      Sample:  last_of_phase = (count == 7'(SampleCycles - 1));
      Coarse:  last_of_phase = (count == 7'(CoarseCycles - 1));
      Trans:   last_of_phase = (count == 7'(TransCycles - 1));
      Fine:    last_of_phase = (count == 7'(FineCycles - 1));
      Finish:  last_of_phase = (count == 7'(EndCycles - 1));
      default: last_of_phase = 1'b0;
    endcase
  end

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= Idle;
      count <= '0;
    end else if (phase == Idle) begin
      count <= '0;
      if (start) phase <= Sample;
    end else if (last_of_phase) begin
      count <= '0;
      case (phase)
        Sample:  phase <= Coarse;
        Coarse:  phase <= Trans;
        Trans:   phase <= Fine;
        Fine:    phase <= Finish;
        default: phase <= Idle;
      endcase
    end else begin
      count <= count + 7'd1;
    end
  end

  // column strobes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_pix <= 1'b1;
      tx_pix  <= 1'b0;
      shs     <= 1'b1;
      clp     <= 1'b1;
      az1     <= 1'b1;
      az2     <= 1'b1;
    end else if (phase == Idle) begin
      rst_pix <= 1'b1;
      tx_pix  <= 1'b0;
      shs     <= 1'b1;
      clp     <= 1'b1;
      az1     <= 1'b1;
      az2     <= 1'b1;
    end else if (phase == Sample) begin
      // count is the cycle now ending, so each strobe moves at the start of its cycle
      if (count == 7'(RstPixOff - 1)) rst_pix <= 1'b0;
      if (count == 7'(Az1Off - 1))    az1 <= 1'b0;
      if (count == 7'(Az2Off - 1))    az2 <= 1'b0;
      if (count == 7'(ClpOff - 1))    clp <= 1'b0;
      if (count == 7'(TxOn - 1))      tx_pix <= 1'b1;
      if (count == 7'(TxOff - 1))     tx_pix <= 1'b0;
      if (count == 7'(ShsOff - 1))    shs <= 1'b0;
    end
  end

  // tap pointers; no ramp moves on the edge that reads the last coarse decision
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_c <= CoarseTop;
      sel_f <= FineRestTap;
    end else begin
      case (phase)
        Coarse: if (!last_of_phase) sel_c <= sel_c >> 1;
        Trans: if (count == 7'd0) begin
          sel_c <= CoarseTop;
          sel_f <= FineTop;
        end
        Fine: if (!last_of_phase) sel_f <= sel_f >> 1;
        Finish: if (count == 7'(FineRest - 1)) sel_f <= FineRestTap;
        default: ;
      endcase
    end
  end

  // Only coarse_trip samples cmp during the coarse phase and only fine_trip during the fine
  // phase, and each drives the rest one cycle later. Two registers reading one marginal
  // comparator edge could disagree and lose a whole coarse step.
  assign level = 6'(count);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse_trip <= 1'b0;
      fine_trip   <= 1'b0;
    end else begin
      case (phase)
        Coarse:  coarse_trip <= coarse_trip | cmp | last_of_phase;
        Fine:    fine_trip   <= fine_trip | cmp;
        Finish:  if (count == 7'(HoldClose - 1)) coarse_trip <= 1'b0;
        Idle, Sample: begin
          coarse_trip <= 1'b0;
          fine_trip   <= 1'b0;
        end
        default: ;
      endcase
    end
  end

  assign hold = coarse_trip;

  // decision codes from the level of the step just read
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse_level_q <= '0;
      fine_level_q   <= '0;
      coarse_seen    <= 1'b0;
      fine_seen      <= 1'b0;
      dc             <= '0;
      df             <= '0;
    end else begin
      coarse_level_q <= ~level[4:0];
      fine_level_q   <= ~level;
      if (phase == Sample) begin
        coarse_seen <= 1'b0;
        fine_seen   <= 1'b0;
        dc          <= '0;
        df          <= '0;
      end
      if (coarse_trip && !coarse_seen) begin
        coarse_seen <= 1'b1;
        dc          <= coarse_level_q;
      end
      if (fine_trip && !fine_seen) begin
        fine_seen <= 1'b1;
        df        <= fine_level_q;
      end
    end
  end

  // correction D = 32 Dc + Df - 16, clamped to 0..1023
  logic signed [11:0] code_sum;
  assign code_sum = $signed({2'b00, dc, 5'b00000}) + $signed({6'b000000, df}) - 12'sd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d     <= '0;
      valid <= 1'b0;
    end else if (phase == Sample) begin
      valid <= 1'b0;
    end else if (phase == Finish && count == 7'd1) begin
      valid <= 1'b1;
      if (code_sum < 0) d <= '0;
      else if (code_sum > 12'sd1023) d <= 10'd1023;
      else d <= code_sum[9:0];
    end
  end

endmodule
