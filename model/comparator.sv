`timescale 1ns / 1ps

// auto-zeroed clocked comparator: decides INP > INN at a strobe after each rising edge
module comparator (
    input  logic clk,
    input  logic az,
    input  real  inp,
    input  real  inn,
    output logic out
);

  real offset;         // input-referred, after auto-zero, V
  real noise;          // rms at the strobe, V
  real resolution;     // least overdrive decided in one step, V
  int  seed;
  real cmp_strobe_ns;
  real cmp_delay_ns;

  task automatic defaults();
    offset = 0.0;
    noise = 0.0;
    resolution = 0.0;
    seed = 1;
    cmp_strobe_ns = 15.0;
    cmp_delay_ns = 1.0;
  endtask

  task automatic set(input string name, input real value, output bit known);
    known = 1'b1;
    if (name == "cmp_offset") offset = value;
    else if (name == "cmp_noise") noise = value;
    else if (name == "cmp_resolution") resolution = value;
    else if (name == "cmp_seed") seed = int'(value);
    else if (name == "cmp_strobe_ns") cmp_strobe_ns = value;
    else if (name == "cmp_delay_ns") cmp_delay_ns = value;
    else known = 1'b0;
  endtask

  // whatever INP - INN is when the auto-zero releases becomes the comparator's zero
  real zero;
  initial begin
    zero = 0.0;
    out = 1'b0;
  end

  always @(negedge az) zero = inp - inn;

  // below the least overdrive the latch does not flip within the step and keeps its last state
  function automatic logic decide(input logic last);
    real overdrive = inp - inn - zero - offset;
    if (noise > 0.0) overdrive += noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    if (overdrive >= resolution) return 1'b1;
    if (overdrive < -resolution) return 1'b0;
    return last;
  endfunction

  always @(posedge clk) begin
    fork
      begin
        logic decision;
        #(cmp_strobe_ns);
        decision = decide(out);
        out <= #(cmp_delay_ns) decision;
      end
    join_none
  end

endmodule
