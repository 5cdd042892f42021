`timescale 1ns / 1ps

module logic_reset;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic cmp;

  logic [31:0] sel_c;
  logic [63:0] sel_f;
  logic rst_pix, tx_pix, shs, clp, az1, az2, hold, valid;
  logic [4:0] dc;
  logic [5:0] df;
  logic [9:0] d;

  illstair_ctrl dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .cmp    (cmp),
      .sel_c  (sel_c),
      .sel_f  (sel_f),
      .rst_pix(rst_pix),
      .tx_pix (tx_pix),
      .shs    (shs),
      .clp    (clp),
      .az1    (az1),
      .az2    (az2),
      .hold   (hold),
      .dc     (dc),
      .df     (df),
      .d      (d),
      .valid  (valid)
  );

  // rising edges at 10 + 20 n ns
  always #10 clk = ~clk;

  logic [139:0] outputs;
  assign outputs = {sel_c, sel_f, rst_pix, tx_pix, shs, clp, az1, az2, hold, dc, df, d, valid};

  // every output bit that was ever unknown at a check counts once
  logic [139:0] unknown_seen = '0;
  int checks = 0;
  int failures = 0;

  task automatic look(input string moment);
    logic [139:0] unknown;
    for (int i = 0; i < $bits(outputs); i++) unknown[i] = $isunknown(outputs[i]);
    checks++;
    if (|unknown) $display("unknown outputs %s: %b", moment, unknown);
    unknown_seen |= unknown;
  endtask

  // outputs as reset leaves them: taps at T(31) and fine tap 16, pixel and column in reset
  task automatic expect_reset(input string moment);
    checks++;
    if (sel_c !== 32'h8000_0000 || sel_f !== 64'h1_0000 || {rst_pix, tx_pix, shs, clp, az1, az2} !== 6'b101111
        || hold !== 1'b0 || dc !== 5'd0 || df !== 6'd0 || d !== 10'd0 || valid !== 1'b0) begin
      failures++;
      $display("outputs %s are not the reset state", moment);
    end
  endtask

  initial begin
    // power-up: every input unknown, then reset asserted with no clock edge yet
    rst_n = 1'bx;
    start = 1'bx;
    cmp = 1'bx;
    #2 rst_n = 1'b0;
    #1 look("in reset before any clock edge");
    expect_reset("in reset before any clock edge");

    // clocked in reset with the other inputs still unknown
    repeat (3) @(posedge clk);
    #1 look("in reset after three clock edges");
    expect_reset("in reset after three clock edges");

    // released between edges, idle with start low
    start = 1'b0;
    cmp = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 look("idle after release");
    end

    // a conversion started and reset in its coarse phase, with the comparator toggling
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (60) begin
      @(negedge clk) cmp = ~cmp;
      look("converting");
    end
    #3 rst_n = 1'b0;
    #1 look("reset in the middle of a conversion");
    expect_reset("reset in the middle of a conversion");
    @(negedge clk) rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1 look("idle after the second release");
    end

    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
