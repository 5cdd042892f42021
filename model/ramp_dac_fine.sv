`timescale 1ns / 1ps

// fine string at the chosen trim code: F(k) through tap switch k
module ramp_dac_fine (
    input  logic [63:0] sel,
    output real         tap
);

  real level[64];
  real switch_delay_ns;

  task automatic defaults();
    for (int k = 0; k < 64; k++) level[k] = 0.880 + 0.001 * k;
    switch_delay_ns = 0.5;
  endtask

  task automatic set(input string name, input real value, output bit known);
    known = 1'b1;
    if (name == "fine_switch_delay_ns") switch_delay_ns = value;
    else begin
      known = 1'b0;
      for (int k = 0; k < 64; k++)
        if (name == $sformatf("fine_tap_%0d", k)) begin
          level[k] = value;
          known = 1'b1;
        end
    end
  endtask

  function automatic real selected(input logic [63:0] one_hot, input real previous);
    // before the logic's reset the pointer is unknown and no switch is on
    if ($isunknown(one_hot) || one_hot == '0) return previous;
    if (!$onehot(one_hot)) $fatal(1, "fine DAC: select %h is not one-hot", one_hot);
    for (int k = 0; k < 64; k++) if (one_hot[k]) return level[k];
    return previous;
  endfunction

  // The select is read once it has settled, a switch delay after it moves: a routed netlist's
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
