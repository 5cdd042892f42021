`timescale 1ns / 1ps

// Converts each pixel level pair of +inputs=FILE (lines "vrst vsig") with the model and writes
// "vs dc df d" a line to +out=FILE. Clock edges at 10 + 20 n ns, start taken on a rising edge.
module model_sweep;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  real  vrst = 1.6;
  real  vsig = 1.6;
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

  always #10 clk = ~clk;

  string inputs_path, out_path, line, mark;
  int    inputs, out, count, converted;
  real   next_vrst, next_vsig;

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model sweep: no +inputs=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model sweep: no +out=FILE");
    inputs = $fopen(inputs_path, "r");
    if (inputs == 0) $fatal(1, "model sweep: cannot open '%s'", inputs_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model sweep: cannot write '%s'", out_path);

    #25 rst_n = 1'b1;
    converted = 0;
    while ($fgets(line, inputs) > 0) begin
      // the closing mark keeps $sscanf off the end of the line, where simulators differ
      line = {line, " ;"};
      mark = "";
      count = $sscanf(line, "%f %f %s", next_vrst, next_vsig, mark);
      if (count != 3 || mark != ";") $fatal(1, "model sweep: expected 'vrst vsig': %s", line);
      @(negedge clk);
      vrst = next_vrst;
      vsig = next_vsig;
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      @(posedge valid);
      #1 $fdisplay(out, "%.9f %0d %0d %0d", vs, dc, df, d);
      converted++;
      // the logic returns to idle at the end phase's last edge
      repeat (7) @(posedge clk);
    end
    $fclose(inputs);
    $fdisplay(out, "# converted %0d", converted);
    $fclose(out);
    $finish;
  end

endmodule
