`timescale 1ns / 1ps

// hold switch and CJ: VR = T(Dc) + pedestal + alpha (F(k) - F(16)) while HOLD is high
module coarse_hold (
    input  real  rampc,
    input  real  rampf,
    input  logic hold,
    output real  vr
);

  localparam int Points = 8;

  real alpha;
  // pedestal against the held level, linear between points given in ascending level
  real pedestal_level[Points];
  real pedestal[Points];
  bit  level_given[Points];
  bit  pedestal_given[Points];
  int  count;

  task automatic defaults();
    alpha = 1.0;
    for (int i = 0; i < Points; i++) begin
      pedestal_level[i] = 0.0;
      pedestal[i] = 0.0;
      level_given[i] = 1'b0;
      pedestal_given[i] = 1'b0;
    end
    count = 0;
  endtask

  task automatic set(input string name, input real value, output bit known);
    known = 1'b1;
    if (name == "alpha") alpha = value;
    else begin
      known = 1'b0;
      for (int i = 0; i < Points; i++) begin
        if (name == $sformatf("hold_pedestal_at_%0d", i)) begin
          pedestal_level[i] = value;
          level_given[i] = 1'b1;
          known = 1'b1;
        end
        if (name == $sformatf("hold_pedestal_%0d", i)) begin
          pedestal[i] = value;
          pedestal_given[i] = 1'b1;
          known = 1'b1;
        end
      end
      if (known) count = points();
    end
  endtask

  function automatic int points();
    int n = 0;
    for (int i = 0; i < Points; i++) if (level_given[i] || pedestal_given[i]) n = i + 1;
    return n;
  endfunction

  task automatic check();
    for (int i = 0; i < count; i++) begin
      if (!level_given[i] || !pedestal_given[i])
        $fatal(1, "coarse hold: pedestal point %0d needs both hold_pedestal_at_%0d and hold_pedestal_%0d", i, i, i);
      if (i > 0 && pedestal_level[i] <= pedestal_level[i - 1])
        $fatal(1, "coarse hold: pedestal levels must ascend");
    end
  endtask

  function automatic real pedestal_at(input real level);
    if (count == 0) return 0.0;
    if (level <= pedestal_level[0]) return pedestal[0];
    for (int i = 1; i < count; i++)
      if (level <= pedestal_level[i])
        return pedestal[i - 1] + (pedestal[i] - pedestal[i - 1]) *
               (level - pedestal_level[i - 1]) / (pedestal_level[i] - pedestal_level[i - 1]);
    return pedestal[count - 1];
  endfunction

  real held;
  real rampf_at_hold;

  initial begin
    held = 0.0;
    rampf_at_hold = 0.0;
  end

  always @(posedge hold) begin
    held = rampc + pedestal_at(rampc);
    rampf_at_hold = rampf;
  end

  always @* vr = hold ? held + alpha * (rampf - rampf_at_hold) : rampc;

endmodule
