`timescale 1ns / 1ps

// unity-gain buffer, OUT = IN + offset(IN); NAME is coarse or fine. The offset is linear
// between points given in ascending input level and flat outside them.
module ramp_buf #(
    parameter string NAME = "coarse"
) (
    input  real in,
    output real out
);

  localparam int Points = 64;

  real level[Points];
  real offset[Points];
  bit  level_given[Points];
  bit  offset_given[Points];
  int  count;

  task automatic defaults();
    for (int i = 0; i < Points; i++) begin
      level[i] = 0.0;
      offset[i] = 0.0;
      level_given[i] = 1'b0;
      offset_given[i] = 1'b0;
    end
    count = 0;
  endtask

  task automatic set(input string name, input real value, output bit known);
    known = 1'b0;
    for (int i = 0; i < Points; i++) begin
      if (name == $sformatf("%s_buffer_offset_at_%0d", NAME, i)) begin
        level[i] = value;
        level_given[i] = 1'b1;
        known = 1'b1;
      end
      if (name == $sformatf("%s_buffer_offset_%0d", NAME, i)) begin
        offset[i] = value;
        offset_given[i] = 1'b1;
        known = 1'b1;
      end
    end
    if (known) count = points();
  endtask

  // called after each parameter, so a gap or a half-given point fails only once the file is read
  function automatic int points();
    int n = 0;
    for (int i = 0; i < Points; i++) if (level_given[i] || offset_given[i]) n = i + 1;
    return n;
  endfunction

  task automatic check();
    for (int i = 0; i < count; i++) begin
      if (!level_given[i] || !offset_given[i])
        $fatal(1, "%s buffer: offset point %0d needs both %s_buffer_offset_at_%0d and %s_buffer_offset_%0d",
               NAME, i, NAME, i, NAME, i);
      if (i > 0 && level[i] <= level[i - 1])
        $fatal(1, "%s buffer: offset levels must ascend", NAME);
    end
  endtask

  function automatic real offset_at(input real at);
    if (count == 0) return 0.0;
    if (at <= level[0]) return offset[0];
    for (int i = 1; i < count; i++)
      if (at <= level[i])
        return offset[i - 1] + (offset[i] - offset[i - 1]) * (at - level[i - 1]) / (level[i] - level[i - 1]);
    return offset[count - 1];
  endfunction

  always @* out = in + offset_at(in);

endmodule
