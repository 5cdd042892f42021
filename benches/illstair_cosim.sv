`timescale 1ns / 1ps

// d_cosim maps the ports in order, most significant bit first. Icarus's bridge in ngspice
// garbles ports wider than 32 bits, so the outputs leave in four words.
module illstair_cosim (
    input  logic [3:0]  din,
    output logic [31:0] dout_c,
    output logic [31:0] dout_fh,
    output logic [31:0] dout_fl,
    output logic [28:0] dout_x
);

  logic [31:0] sel_c;
  logic [63:0] sel_f;
  logic rst_pix, tx_pix, shs, clp, az1, az2, hold, valid;
  logic [4:0] dc;
  logic [5:0] df;
  logic [9:0] d;

  illstair_ctrl ctrl (
      .clk    (din[3]),
      .rst_n  (din[2]),
      .start  (din[1]),
      .cmp    (din[0]),
      .sel_c  (sel_c),
      .sel_f  (sel_f),
      .rst_pix(rst_pix),
      .tx_pix (tx_pix),
      .shs    (shs),
      .clp    (clp),
      .az1    (az1),
      .az2    (az2),
      .hold   (hold),
      .dc     (dc),
      .df     (df),
      .d      (d),
      .valid  (valid)
  );

  assign dout_c  = sel_c;
  assign dout_fh = sel_f[63:32];
  assign dout_fl = sel_f[31:0];
  assign dout_x  = {rst_pix, tx_pix, shs, clp, az1, az2, hold, dc, df, d, valid};

endmodule
