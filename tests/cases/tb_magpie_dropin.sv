`timescale 1s / 1fs

// The model as an integrator places it: macro ports, the committed figures, no plusargs
module tb_magpie_dropin #(parameter CORNER = "tt");
  localparam real PERIOD = 10e-6;
  localparam real LEVEL = 10e-3;
  localparam real HOLD = 60e-6;
  localparam int AVERAGED = 2;

  real vinp = 0.0, vinn = 0.0, iref = 10e-6, vdd = 1.8, vss = 0.0;
  real noisy_p, noisy_n, quiet_p, quiet_n;
  logic clk = 1, clkb = 0;
  logic [4:0] trim = 5'd16;
  int codes [4] = '{0, 15, 16, 31};

  // with the figures of the file as they are
  magpie_ccia #(.CORNER(CORNER)) noisy (
    .VINP(vinp), .VINN(vinn), .VOUTP(noisy_p), .VOUTN(noisy_n), .CLK(clk), .CLKB(clkb), .IREF(iref),
    .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]), .VDD(vdd), .VSS(vss)
  );

  // noise overridden to zero, for exact gains
  magpie_ccia #(.CORNER(CORNER), .EN_FLOOR(0.0), .EN_FLICKER(0.0)) quiet (
    .VINP(vinp), .VINN(vinn), .VOUTP(quiet_p), .VOUTN(quiet_n), .CLK(clk), .CLKB(clkb), .IREF(iref),
    .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]), .VDD(vdd), .VSS(vss)
  );

  always #(PERIOD / 2) begin
    clk = ~clk;
    clkb = ~clkb;
  end

  // Output means over the last whole periods of a level, where the ripple sums to zero
  real noisy_sum, quiet_sum, common_sum;
  integer samples;
  bit averaging = 0;

  always @(quiet.stepped) if (averaging) begin
    noisy_sum += noisy_p - noisy_n;
    quiet_sum += quiet_p - quiet_n;
    common_sum += (noisy_p + noisy_n) / 2;
    samples++;
  end

  task automatic level(input real vdiff, output real noisy_mean, output real quiet_mean, output real common);
    vinp = vdiff / 2;
    vinn = -vdiff / 2;
    #(HOLD - AVERAGED * PERIOD);
    noisy_sum = 0.0;
    quiet_sum = 0.0;
    common_sum = 0.0;
    samples = 0;
    averaging = 1;
    #(AVERAGED * PERIOD);
    averaging = 0;
    noisy_mean = noisy_sum / samples;
    quiet_mean = quiet_sum / samples;
    common = common_sum / samples;
  endtask

  initial begin
    real noisy_high, noisy_low, quiet_high, quiet_low, common;
    foreach (codes[index]) begin
      trim = codes[index];
      level(LEVEL, noisy_high, quiet_high, common);
      level(-LEVEL, noisy_low, quiet_low, common);
      $display("corner %0s code %0d gain %.9e noisy %.9e vcm %.9e samples %0d", CORNER, codes[index],
               (quiet_high - quiet_low) / (2 * LEVEL), (noisy_high - noisy_low) / (2 * LEVEL), common, samples);
    end
    $finish;
  end
endmodule
