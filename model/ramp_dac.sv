`timescale 1ns / 1ps

// ramp DAC: a resistor string read through one tap switch at a time. The coarse string gives
// T(c) = VRL + 32 LSB c; the fine string, at the chosen trim code, F(k) about 1 LSB / alpha a tap.
// Its parameters are NAME_tap_N (the level at the switch's far side) and NAME_switch_delay_ns.
module ramp_dac #(
    parameter int    TAPS   = 32,
    parameter string NAME   = "coarse",
    parameter real   BOTTOM = 0.400,  // ideal level of tap 0, V
    parameter real   STEP   = 0.032   // ideal level step a tap, V
) (
    input  logic [TAPS-1:0] sel,
    output real             tap
);

  real level[TAPS];
  real switch_delay_ns;

  task automatic defaults();
    for (int k = 0; k < TAPS; k++) level[k] = BOTTOM + STEP * k;
    switch_delay_ns = 0.5;
  endtask

  task automatic set(input string name, input real value, output bit known);
    known = 1'b1;
    if (name == {NAME, "_switch_delay_ns"}) switch_delay_ns = value;
    else begin
      known = 1'b0;
      for (int k = 0; k < TAPS; k++)
        if (name == $sformatf("%s_tap_%0d", NAME, k)) begin
          level[k] = value;
          known = 1'b1;
        end
    end
  endtask

  // the break-before-make gap leaves the tap line at its last level, so a select with no
  // bit set keeps it
  function automatic real selected(input logic [TAPS-1:0] one_hot, input real previous);
    // before the logic's reset the pointer is unknown and no switch is on
    if ($isunknown(one_hot) || one_hot == '0) return previous;
    if (!$onehot(one_hot)) $fatal(1, "%s DAC: select %h is not one-hot", NAME, one_hot);
    for (int k = 0; k < TAPS; k++) if (one_hot[k]) return level[k];
    return previous;
  endfunction

  // Taps move after the column's hold switch, so the hold keeps the old tap. The select is read
  // once it has settled, a switch delay after it moves: a routed netlist's reset can pass
  // zero-width glitches through the pointer, which no tap switch follows. The select that reset
  // gives at time 0 may come before this block waits on it, so the tap is also set 1 ps in, once
  // the parameter file has been read.
  initial begin
    tap = 0.0;
    #0.001 tap = selected(sel, tap);
  end
  always @(sel) begin
    #(switch_delay_ns);
    tap = selected(sel, tap);
  end

endmodule
