`timescale 1ns / 1ps

module logic_bench;

  localparam real Vrl = 0.400;
  localparam real Lsb = 1.0e-3;
  localparam real Vcl = 1.392;
  localparam real Vrst = 1.0;
  // start taken on an edge, valid registered on the edge 146 cycles later
  localparam int ValidCycles = 40 + 32 + 8 + 64 + 2;
  localparam int WaitCycles = 200;
  localparam int IdleCycles = 8;
  // the power bench's held level, placed mid-code
  localparam real ActivityLevel = 0.7315;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'b0;
  real  vrst = Vrst;
  real  vsig = Vrst;

  logic [9:0] d;
  logic [4:0] dc;
  logic [5:0] df;
  logic valid, hold, cmp;
  real  vs, vr;

  illstair_model model (
      .clk  (clk),
      .rst_n(rst_n),
      .start(start),
      .vrst (vrst),
      .vsig (vsig),
      .d    (d),
      .dc   (dc),
      .df   (df),
      .valid(valid),
      .hold (hold),
      .cmp  (cmp),
      .vs   (vs),
      .vr   (vr)
  );

  // rising edges at 10 + 20 n ns
  always #10 clk = ~clk;

  int cycle = 0;
  always @(posedge clk) cycle++;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // the held level, read half a cycle after hold opens, before any ramp can move it
  real held_vr;
  bit  held_seen;
  always @(posedge hold) begin
    @(negedge clk);
    held_vr = vr;
    held_seen = 1'b1;
  end

  function automatic int ideal_code(input real level);
    real x = (level - Vrl) / Lsb;
    if (x < 0.0) return 0;
    if (x >= 1023.0) return 1023;
    return int'($floor(x));
  endfunction

  function automatic int corrected(input int coarse, input int fine);
    int sum = 32 * coarse + fine - 16;
    return sum < 0 ? 0 : (sum > 1023 ? 1023 : sum);
  endfunction

  // a decision landing on the edge that reads it is taken there or one edge later; late in
  // the fine phase, the code is one low
  bit marginal = 1'b0;

  task automatic pixel(input real level);
    vrst = Vrst;
    vsig = Vrst - (Vcl - level);
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // one conversion of the held level; checks its code, its timing and its held level
  task automatic convert(input real level, input string label);
    int expected, taken, waited;
    bit cleared;
    string where;
    pixel(level);
    held_seen = 1'b0;
    pulse_start();
    taken = cycle;
    // valid stays up from the last conversion until the sample phase begins
    waited = 0;
    cleared = 1'b0;
    while (!(cleared && valid === 1'b1) && waited < WaitCycles) begin
      @(posedge clk);
      #1 waited++;
      if (valid === 1'b0) cleared = 1'b1;
    end
    where = $sformatf("%s, VS %.6f V", label, level);
    check(cleared && valid === 1'b1, {where, ": no valid"});
    if (!(cleared && valid === 1'b1)) return;
    check(cycle - taken == ValidCycles,
          $sformatf("%s: valid %0d cycles after start, not %0d", where, cycle - taken, ValidCycles));
    expected = ideal_code(level);
    if (marginal)
      check(d == expected || d == expected - 1,
            $sformatf("%s: D = %0d, expected %0d or %0d", where, d, expected, expected - 1));
    else
      check(d == expected, $sformatf("%s: D = %0d, expected %0d (Dc %0d, Df %0d)", where, d, expected, dc, df));
    check(d == corrected(dc, df), $sformatf("%s: D = %0d from Dc %0d, Df %0d", where, d, dc, df));
    check(held_seen, {where, ": hold never opened"});
    if (held_seen)
      check($abs(held_vr - (Vrl + 32.0 * dc * Lsb)) < 1.0e-6,
            $sformatf("%s: VR held at %.6f V, T(Dc = %0d) is %.6f V", where, held_vr, dc, Vrl + 32.0 * dc * Lsb));
    // the end phase runs on past valid; start is taken only once it is over
    repeat (IdleCycles) @(posedge clk);
  endtask

  task automatic convert_code(input int code, input string label);
    convert(Vrl + (code + 0.5) * Lsb, label);
  endtask

  // reset partway through a conversion: every output back to its reset state, then a clean one
  task automatic reset_during(input int after_cycles, input string label);
    pixel(0.9125);
    pulse_start();
    repeat (after_cycles) @(posedge clk);
    #3 rst_n = 1'b0;
    #2 check(valid === 1'b0 && hold === 1'b0 && d === 10'd0 && dc === 5'd0 && df === 6'd0,
             $sformatf("%s: outputs not reset (valid %b hold %b D %0d Dc %0d Df %0d)", label, valid, hold, d, dc, df));
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    convert_code(700, {label, ", first conversion after"});
  endtask

  // start asserted again while a conversion runs: ignored, and no second conversion follows
  task automatic start_while_busy(input real level, input int after_cycles, input int length, input string label);
    int expected = ideal_code(level);
    pixel(level);
    held_seen = 1'b0;
    pulse_start();
    repeat (after_cycles) @(negedge clk);
    start = 1'b1;
    repeat (length) @(negedge clk);
    start = 1'b0;
    wait (valid === 1'b0);
    wait (valid === 1'b1);
    #1 check(d == expected, $sformatf("%s: D = %0d, expected %0d", label, d, expected));
    repeat (60) @(posedge clk);
    #1 check(valid === 1'b1 && hold === 1'b0, $sformatf("%s: a second conversion started", label));
  endtask

  int random_count;
  int seed;
  real level;
  string vcd_path;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("random=%d", random_count)) random_count = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    marginal = $test$plusargs("marginal");
    // reset asserted after time 0, where the model's processes already wait on the logic's outputs
    #1 rst_n = 1'b0;
    #24 rst_n = 1'b1;

    // switching activity of one conversion of the logic alone
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      pixel(ActivityLevel);
      @(negedge clk) start = 1'b1;
      @(posedge clk);
      $dumpfile(vcd_path);
      $dumpvars(0, model.ctrl);
      @(negedge clk) start = 1'b0;
      wait (valid === 1'b1);
      #1 check(d == ideal_code(ActivityLevel),
               $sformatf("activity run: D = %0d, expected %0d", d, ideal_code(ActivityLevel)));
      #8 $dumpoff;
      $display("vcd_end_ns = %0t", $time);
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $finish;
    end

    // comparator edges on the decision edges: every decision is read one edge late, which
    // the fine range corrects in the lower half of a coarse step, where a boundary's marginal
    // decisions fall; hold and Dc must agree whichever edge reads it
    if (marginal) begin
      for (int c = 1; c < 32; c++) begin
        convert(Vrl + (32 * c + 0.25) * Lsb, $sformatf("marginal, 0.25 LSB above T(%0d)", c));
        convert(Vrl + (32 * c + 0.5) * Lsb, $sformatf("marginal, 0.5 LSB above T(%0d)", c));
        convert(Vrl + (32 * c + 15.5) * Lsb, $sformatf("marginal, 15.5 LSB above T(%0d)", c));
      end
      for (int n = 0; n < random_count; n++) begin
        level = Vrl + 32.0 * Lsb * (1 + ($random(seed) & 32'h7fff_ffff) % 31)
                + 15.0 * Lsb * (($random(seed) & 32'h7fff_ffff) % 1000000) / 1.0e6;
        convert(level, $sformatf("marginal, random %0d", n));
      end
    end else begin
      // both ends of the code range, and inputs past them
      convert_code(0, "code 0");
      convert_code(1023, "code 1023");
      convert(0.3, "below the range");
      convert(0.3995, "0.5 LSB below the range");
      convert(1.4245, "0.5 LSB above the range");
      convert(1.4395, "above the fine range's top");
      convert(1.6, "far above the range");

      // every coarse boundary, 1 LSB either side
      for (int c = 1; c < 32; c++)
        for (int offset = -2; offset <= 1; offset++)
          convert_code(32 * c + offset, $sformatf("boundary %0d", 32 * c));

      // the middle of each coarse step
      for (int c = 0; c < 32; c++) begin
        convert_code(32 * c + 15, "middle of a coarse step");
        convert_code(32 * c + 16, "middle of a coarse step");
      end

      reset_during(20, "reset in the sample phase");
      reset_during(55, "reset in the coarse phase");
      reset_during(120, "reset in the fine phase");
      reset_during(143, "reset as D is formed");
      start_while_busy(0.5005, 10, 1, "start in the sample phase");
      start_while_busy(1.2005, 60, 3, "start in the coarse phase");
      start_while_busy(0.8005, 100, 40, "start held through the fine phase");

      // seeded random held levels over the range and a little past it
      for (int n = 0; n < random_count; n++) begin
        level = 0.39 + 1.06 * (($random(seed) & 32'h7fff_ffff) % 1000000) / 1.0e6;
        convert(level, $sformatf("random %0d", n));
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
