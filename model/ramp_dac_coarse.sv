`timescale 1ns / 1ps

// coarse string: T(c) through tap switch c, one level a tap
module ramp_dac_coarse (
    input  logic [31:0] sel,
    output real         tap
);

  real level[32];
  real switch_delay_ns;

  task automatic defaults();
    for (int c = 0; c < 32; c++) level[c] = 0.400 + 0.032 * c;
    switch_delay_ns = 0.5;
  endtask

  task automatic set(input string name, input real value, output bit known);
    known = 1'b1;
    if (name == "coarse_switch_delay_ns") switch_delay_ns = value;
    else begin
      known = 1'b0;
      for (int c = 0; c < 32; c++)
        if (name == $sformatf("coarse_tap_%0d", c)) begin
          level[c] = value;
          known = 1'b1;
        end
    end
  endtask

  // the break-before-make gap leaves the tap line at its last level, so a select with no
  // bit set keeps it
  function automatic real selected(input logic [31:0] one_hot, input real previous);
    // before the logic's reset the pointer is unknown and no switch is on
    if ($isunknown(one_hot) || one_hot == '0) return previous;
    if (!$onehot(one_hot)) $fatal(1, "coarse DAC: select %h is not one-hot", one_hot);
    for (int c = 0; c < 32; c++) if (one_hot[c]) return level[c];
    return previous;
  endfunction

  // Taps move after the column's hold switch, so the hold keeps the old tap. The select is read
  // once it has settled, a switch delay after it moves: a routed netlist's
  // reset can pass zero-width glitches through the pointer, which no tap switch follows. The
  // select that reset gives at time 0 may come before this block waits on it, so the tap is
  // also set 1 ps in, once the parameter file has been read.
  initial begin
    tap = 0.0;
    #0.001 tap = selected(sel, tap);
  end
  always @(sel) begin
    #(switch_delay_ns);
    tap = selected(sel, tap);
  end

endmodule
