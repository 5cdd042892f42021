`timescale 1ns / 1ps

// clamp CDS: VS = VCL - G (Vrst - Vsig) + pedestal, held when SHS opens
module sampler (
    input  real  vrst,
    input  real  vsig,
    input  logic tx_pix,
    input  logic rst_pix,
    input  logic clp,
    input  logic shs,
    output real  vs
);

  real vcl;
  real gain;
  real pedestal;

  task automatic defaults();
    vcl = 1.392;
    gain = 1.0;
    pedestal = 0.0;
  endtask

  task automatic set(input string name, input real value, output bit known);
    known = 1'b1;
    if (name == "vcl") vcl = value;
    else if (name == "sampler_gain") gain = value;
    else if (name == "sampler_pedestal") pedestal = value;
    else known = 1'b0;
  endtask

  // pixel line: reset level until the transfer, then the signal level
  logic transferred;
  real  clamped_reset;

  always @(posedge tx_pix or posedge rst_pix)
    transferred <= tx_pix;

  initial begin
    transferred = 1'b0;
    clamped_reset = 0.0;
    vs = 0.0;
  end

  always @(negedge clp) clamped_reset = vrst;

  always @* begin
    if (clp) vs = vcl;
    else if (shs) vs = vcl - gain * (clamped_reset - (transferred ? vsig : vrst));
  end

  always @(negedge shs) vs = vcl - gain * (clamped_reset - (transferred ? vsig : vrst)) + pedestal;

endmodule
