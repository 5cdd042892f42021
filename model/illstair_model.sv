`timescale 1ns / 1ps

// Real-number model of one Illstair column around the conversion logic. Parameters come at
// time 0 from the file named by +params=FILE, one "name value" a line; a parameter not given
// keeps its ideal value.
module illstair_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  real        vrst,
    input  real        vsig,
    output logic [9:0] d,
    output logic [4:0] dc,
    output logic [5:0] df,
    output logic       valid,
    output logic       hold,
    output logic       cmp,
    output real        vs,
    output real        vr
);

  logic [31:0] sel_c;
  logic [63:0] sel_f;
  logic rst_pix, tx_pix, shs, clp, az1, az2;
  real  coarse_tap, fine_tap, rampc, rampf;

  illstair_ctrl ctrl (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .cmp    (cmp),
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

  sampler sampler (
      .vrst   (vrst),
      .vsig   (vsig),
      .tx_pix (tx_pix),
      .rst_pix(rst_pix),
      .clp    (clp),
      .shs    (shs),
      .vs     (vs)
  );

  // both strings are the one ramp_dac block: 32 coarse taps of 32 LSB from VRL, and 64 fine
  // taps of about 1 LSB / alpha around F(16) (ideal here 0.880 V + 1 mV k, alpha = 1)
  ramp_dac #(.TAPS(32), .NAME("coarse"), .BOTTOM(0.400), .STEP(0.032)) dac_coarse (
      .sel(sel_c),
      .tap(coarse_tap)
  );

  ramp_dac #(.TAPS(64), .NAME("fine"), .BOTTOM(0.880), .STEP(0.001)) dac_fine (
      .sel(sel_f),
      .tap(fine_tap)
  );

  ramp_buf #(.NAME("coarse")) buf_coarse (
      .in (coarse_tap),
      .out(rampc)
  );

  ramp_buf #(.NAME("fine")) buf_fine (
      .in (fine_tap),
      .out(rampf)
  );

  coarse_hold coarse_hold (
      .rampc(rampc),
      .rampf(rampf),
      .hold (hold),
      .vr   (vr)
  );

  comparator comparator (
      .clk(clk),
      .az (az1),
      .inp(vs),
      .inn(vr),
      .out(cmp)
  );

  // parameter file
  task automatic apply(input string name, input real value, input int line_number);
    bit known, any;
    any = 1'b0;
    sampler.set(name, value, known);      any |= known;
    dac_coarse.set(name, value, known);   any |= known;
    dac_fine.set(name, value, known);     any |= known;
    buf_coarse.set(name, value, known);   any |= known;
    buf_fine.set(name, value, known);     any |= known;
    coarse_hold.set(name, value, known);  any |= known;
    comparator.set(name, value, known);   any |= known;
    if (!any) $fatal(1, "model parameters, line %0d: unknown parameter '%s'", line_number, name);
  endtask

  task automatic load(input string path);
    int    fd, count, line_number;
    string line, name, extra;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open '%s'", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      // the closing mark keeps $sscanf off the end of the line, where simulators differ
      line = {line, " ;"};
      name = "";
      extra = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (name == ";") continue;
      if (count != 3 || extra != ";")
        $fatal(1, "model parameters, line %0d: expected 'name value': %s", line_number, line);
      apply(name, value, line_number);
    end
    $fclose(fd);
  endtask

  string params_path;

  initial begin
    sampler.defaults();
    dac_coarse.defaults();
    dac_fine.defaults();
    buf_coarse.defaults();
    buf_fine.defaults();
    coarse_hold.defaults();
    comparator.defaults();
    if ($value$plusargs("params=%s", params_path)) load(params_path);
    buf_coarse.check();
    buf_fine.check();
    coarse_hold.check();
  end

endmodule
