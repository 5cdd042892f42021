`timescale 1ns / 1ps

// unity-gain buffer with an input-referred offset; NAME is coarse or fine
module ramp_buf #(
    parameter string NAME = "coarse"
) (
    input  real in,
    output real out
);

  real offset;

  task automatic defaults();
    offset = 0.0;
  endtask

  task automatic set(input string name, input real value, output bit known);
    known = (name == {NAME, "_buffer_offset"});
    if (known) offset = value;
  endtask

  assign out = in + offset;

endmodule
