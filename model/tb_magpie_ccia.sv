`timescale 1s / 1fs

// Testbench of the magpie_ccia model: 100 kHz clock, static trim code, stepped input from a file
module tb_magpie_ccia #(parameter CORNER = "tt");
  localparam real PERIOD = 10e-6;

  real vinp = 0.0, vinn = 0.0, voutp, voutn;
  real iref = 10e-6, vdd = 1.8, vss = 0.0;
  logic clk, clkb;
  logic [4:0] trim;

  string stimulus_name, out_name;
  real stop, at, vdiff;
  integer code, write_every, stimulus, out, fields, count = 0;

  // QUIET turns the noise off, as the transistors' transient has none
`ifdef QUIET
  magpie_ccia #(.CORNER(CORNER), .EN_FLOOR(0.0), .EN_FLICKER(0.0)) dut (
`else
  magpie_ccia #(.CORNER(CORNER)) dut (
`endif
    .VINP(vinp), .VINN(vinn), .VOUTP(voutp), .VOUTN(voutn), .CLK(clk), .CLKB(clkb), .IREF(iref),
    .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]), .VDD(vdd), .VSS(vss)
  );

  task automatic missing(input string name);
    $fatal(1, "tb_magpie_ccia: no +%s", name);
  endtask

  initial begin
    if (!$value$plusargs("code=%d", code)) missing("code");
    if (!$value$plusargs("stimulus=%s", stimulus_name)) missing("stimulus");
    if (!$value$plusargs("stop=%f", stop)) missing("stop");
    if (!$value$plusargs("out=%s", out_name)) missing("out");
    if (!$value$plusargs("write_every=%d", write_every)) missing("write_every");
    if (code < 0 || code > 31 || write_every < 1) $fatal(1, "tb_magpie_ccia: code or write_every out of range");
    trim = code[4:0];

    out = $fopen(out_name, "w");
    if (out == 0) $fatal(1, "tb_magpie_ccia: cannot write %s", out_name);
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0) $fatal(1, "tb_magpie_ccia: cannot read %s", stimulus_name);

    // Stepped input, held until the next line
    forever begin
      fields = $fscanf(stimulus, "%f %f\n", at, vdiff);
      if (fields == -1) break;
      if (fields != 2) $fatal(1, "tb_magpie_ccia: %s has a line that is not 'time vdiff'", stimulus_name);
      if (at < $realtime) $fatal(1, "tb_magpie_ccia: %s goes back in time at %g s", stimulus_name, at);
      #(at - $realtime);
      vinp = vdiff / 2;
      vinn = -vdiff / 2;
    end
  end

  // Phase A first from t = 0, or phase B first with +swap_clock
  initial begin
    clk = !$test$plusargs("swap_clock");
    clkb = ~clk;
    forever begin
      #(PERIOD / 2);
      clk = ~clk;
      clkb = ~clkb;
    end
  end

  always @(dut.stepped) begin
    if (count % write_every == 0) $fdisplay(out, "%.9e %.9e %.9e", $realtime, voutp, voutn);
    count++;
  end

  // Half a step past stop, so that the point at stop is written. The delay waits for the
  // plusargs, which another initial block reads at time 0.
  initial begin
    #0;
    #(stop + dut.STEP / 2);
    $fclose(out);
    $finish;
  end
endmodule
