`timescale 1s / 1fs

// Real-number model of magpie_ccia with the macro's ports. The output difference follows the
// capacitor-ratio gain of the trim code through one real pole at the closed-loop bandwidth,
// with the chopper ripple locked to CLK added on top and the offset and noise added at the
// input. The figures of each corner come from magpie_ccia_params.svh, and any can be overridden.
module magpie_ccia #(
  // Untyped, because Icarus 13 fails on comparing string parameters of different lengths
  parameter CORNER = "tt",
`include "magpie_ccia_params.svh"
) (
  input  real  VINP, VINN,
  output real  VOUTP, VOUTN,
  input  logic CLK, CLKB,
  input  real  IREF,
  input  logic TRIM4, TRIM3, TRIM2, TRIM1, TRIM0,
  input  real  VDD, VSS
);
  localparam int BITS = 5;
  localparam int HARMONICS = 9;
  localparam int SECTIONS = 13;
  localparam real PI = 3.14159265358979323846;

  // side 0 is P, side 1 is N
  real cfix [2] = '{CFIX_P, CFIX_N};
  real cbit [2][BITS] = '{'{CBIT0_P, CBIT1_P, CBIT2_P, CBIT3_P, CBIT4_P}, '{CBIT0_N, CBIT1_N, CBIT2_N, CBIT3_N, CBIT4_N}};
  real cfb [2] = '{CFB_P, CFB_N};
  real ripple_a [1:HARMONICS] = '{RIPPLE_A1, RIPPLE_A2, RIPPLE_A3, RIPPLE_A4, RIPPLE_A5, RIPPLE_A6, RIPPLE_A7, RIPPLE_A8, RIPPLE_A9};
  real ripple_p [1:HARMONICS] = '{RIPPLE_P1, RIPPLE_P2, RIPPLE_P3, RIPPLE_P4, RIPPLE_P5, RIPPLE_P6, RIPPLE_P7, RIPPLE_P8, RIPPLE_P9};
  integer seed = SEED;

  real follow, white_sigma;
  real weight [SECTIONS], pole [SECTIONS], section [SECTIONS];
  real gain, vd = 0.0, vd_in, vout, last_rise = 0.0, period = 0.0;
  bit  rose = 0, quiet;
  logic [4:0] trim, gain_code = 'x;
  event stepped;

  assign trim = {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};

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
    beta = cfb[side] / (cnet + cfb[side] + CP);
    return cin / cfb[side] * (1 - 1 / (A0 * beta) - SETTLE);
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
    return EN_FLOOR * white() + flicker;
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

  always @(posedge CLK) begin
    if (rose) period = $realtime - last_rise;
    last_rise = $realtime;
    rose = 1;
  end

  initial begin
    if (!KNOWN_CORNER) $fatal(1, "magpie_ccia: magpie_ccia_params.svh has no corner %0s", CORNER);
    if (!(STEP > 0 && BW > 0 && A0 > 0 && CFB_P > 0 && CFB_N > 0))
      $fatal(1, "magpie_ccia: STEP, BW, A0, CFB_P and CFB_N must be positive");

    follow = 1 - $exp(-2 * PI * BW * STEP);
    white_sigma = $sqrt(1 / (2 * STEP));
    quiet = EN_FLOOR == 0 && EN_FLICKER == 0;

    // The 1/f sections sit two a decade from 1 Hz to 1 MHz. Each passes white noise of
    // density weight[k] through its pole, and the weights give EN_FLICKER at 100 Hz. Each
    // starts from its own steady spread, so that a record needs no warm-up of seconds.
    for (int k = 0; k < SECTIONS; k++) begin
      pole[k] = 1 - $exp(-2 * PI * $pow(10, k / 2.0) * STEP);
      weight[k] = EN_FLICKER * $sqrt(100 * $ln(10) / (PI * $pow(10, k / 2.0)));
      section[k] = quiet ? 0.0 : weight[k] * white() * $sqrt(pole[k] / (2 - pole[k]));
    end

    // Each step waits for the inputs and CLK of its own time to change first. The input is
    // held for the step, so the output at a step still shows the inputs before it.
    forever begin
      #0;
      if (rose && CLKB !== ~CLK) $fatal(1, "magpie_ccia: CLKB is not the complement of CLK");
      if (trim !== gain_code) begin
        gain = (side_gain(0) + side_gain(1)) / 2;
        gain_code = trim;
      end
      vout = vd + ripple();
      VOUTP = VCM + vout / 2;
      VOUTN = VCM - vout / 2;
      -> stepped;
      vd_in = (VINP - VINN) + VOS + (quiet ? 0.0 : noise());
      vd += (gain * vd_in - vd) * follow;
      #(STEP);
    end
  end
endmodule
