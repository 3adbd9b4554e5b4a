`timescale 1s / 1fs

// Real-number model of magpie_ccia. The output difference follows the capacitor-ratio gain of
// the trim code through one real pole at the closed-loop bandwidth, with the chopper ripple
// locked to CLK added on top and the offset and noise added at the input. Every figure of the
// circuit comes in by plusarg, and a missing one stops the run.
module magpie_ccia (
  input  real        vinp, vinn,
  output real        voutp, voutn,
  input  logic       clk, clkb,
  input  logic [4:0] trim
);
  localparam int BITS = 5;
  localparam int HARMONICS = 9;
  localparam int SECTIONS = 13;
  localparam real PI = 3.14159265358979323846;

  // side 0 is P, side 1 is N
  real cfix [2], cbit [2][BITS], cfb [2];
  real cp, a0, settle, bw, vos, vcm;
  real ripple_a [1:HARMONICS], ripple_p [1:HARMONICS];
  real en_floor, en_flicker, step;
  integer seed;

  real follow, white_sigma;
  real weight [SECTIONS], pole [SECTIONS], section [SECTIONS];
  real gain, vd = 0.0, vd_in, vout, last_rise = 0.0, period = 0.0;
  bit  rose = 0, quiet;
  logic [4:0] gain_code = 'x;
  event stepped;

  task automatic need(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "magpie_ccia: no +%s", name);
  endtask

  // One side's closed-loop gain at the present code. Off bits are switched to VSS, so every
  // bit loads the virtual ground whatever the code.
  function automatic real side_gain(input int side);
    real cin, cnet, beta;
    cin = cfix[side];
    cnet = cfix[side];
    for (int b = 0; b < BITS; b++) begin
      cnet += cbit[side][b];
      if (trim[b]) cin += cbit[side][b];
    end
    beta = cfb[side] / (cnet + cfb[side] + cp);
    return cin / cfb[side] * (1 - 1 / (a0 * beta) - settle);
  endfunction

  // Static functions, because automatic ones cost twice the CPU time in Icarus.
  // $dist_normal returns an integer, so the unit normal is drawn in steps of 1e-6.
  function real white();
    return $dist_normal(seed, 0, 1_000_000) / 1.0e6 * white_sigma;
  endfunction

  // white floor plus 1/f from first-order sections
  function real noise();
    real flicker;
    flicker = 0.0;
    for (int k = 0; k < SECTIONS; k++) begin
      section[k] += (weight[k] * white() - section[k]) * pole[k];
      flicker += section[k];
    end
    return en_floor * white() + flicker;
  endfunction

  // harmonics of CLK, phase from its last rising edge
  function real ripple();
    real phase, sum;
    sum = 0.0;
    if (period == 0.0) return 0.0;
    phase = 2 * PI * ($realtime - last_rise) / period;
    for (int h = 1; h <= HARMONICS; h++) sum += ripple_a[h] * $cos(h * phase + ripple_p[h]);
    return sum;
  endfunction

  always @(posedge clk) begin
    if (rose) period = $realtime - last_rise;
    last_rise = $realtime;
    rose = 1;
  end

  initial begin
    need("cfix_p", cfix[0]);
    need("cfix_n", cfix[1]);
    for (int b = 0; b < BITS; b++) begin
      need($sformatf("cbit%0d_p", b), cbit[0][b]);
      need($sformatf("cbit%0d_n", b), cbit[1][b]);
    end
    need("cfb_p", cfb[0]);
    need("cfb_n", cfb[1]);
    need("cp", cp);
    need("a0", a0);
    need("settle", settle);
    need("bw", bw);
    need("vos", vos);
    need("vcm", vcm);
    for (int h = 1; h <= HARMONICS; h++) begin
      need($sformatf("ripple_a%0d", h), ripple_a[h]);
      need($sformatf("ripple_p%0d", h), ripple_p[h]);
    end
    need("en_floor", en_floor);
    need("en_flicker", en_flicker);
    need("step", step);
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "magpie_ccia: no +seed");
    if (!(step > 0 && bw > 0 && a0 > 0 && cfb[0] > 0 && cfb[1] > 0))
      $fatal(1, "magpie_ccia: step, bw, a0 and cfb must be positive");

    follow = 1 - $exp(-2 * PI * bw * step);
    white_sigma = $sqrt(1 / (2 * step));
    quiet = en_floor == 0 && en_flicker == 0;

    // The 1/f sections sit two a decade from 1 Hz to 1 MHz. Each passes white noise of
    // density weight[k] through its pole, and the weights give en_flicker at 100 Hz. Each
    // starts from its own steady spread, so that a record needs no warm-up of seconds.
    for (int k = 0; k < SECTIONS; k++) begin
      pole[k] = 1 - $exp(-2 * PI * $pow(10, k / 2.0) * step);
      weight[k] = en_flicker * $sqrt(100 * $ln(10) / (PI * $pow(10, k / 2.0)));
      section[k] = quiet ? 0.0 : weight[k] * white() * $sqrt(pole[k] / (2 - pole[k]));
    end

    // Each step waits for the inputs and CLK of its own time to change first. The input is
    // held for the step, so the output at a step still shows the inputs before it.
    forever begin
      #0;
      if (rose && clkb !== ~clk) $fatal(1, "magpie_ccia: CLKB is not the complement of CLK");
      if (trim !== gain_code) begin
        gain = (side_gain(0) + side_gain(1)) / 2;
        gain_code = trim;
      end
      vout = vd + ripple();
      voutp = vcm + vout / 2;
      voutn = vcm - vout / 2;
      -> stepped;
      vd_in = (vinp - vinn) + vos + (quiet ? 0.0 : noise());
      vd += (gain * vd_in - vd) * follow;
      #(step);
    end
  end
endmodule
