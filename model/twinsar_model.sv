// Real-number model of twinsar: both SAR channels as their equations, sequenced by the real controller.
`timescale 1ps / 1fs

module twinsar_model (
  input  logic       clk,        // 60 MHz master clock (parked low in power-down, like clkbuf)
  input  logic       pd,         // 1 = power-down
  input  real        vin,        // differential input VINP - VINN, volts
  input  real        vin_slope,  // d(vin)/dt in V/s at the present time, for each channel's sampling skew
  output logic [8:0] dout,
  output logic       dvalid,
  output logic       dch,
  output logic       ready
);

  // EQUATIONS
  // Channel c samples at its samp falling edge t_s, on the input as it stands skew[c] later:
  //   x      = vin(t_s + skew[c])
  //   v_s    = x + sample_offset[c] + d2[c] * x^2 + d3[c] * x^3 + n_ktc       n_ktc ~ N(0, ktc[c])
  // The held top plates (comparator input, topn - topp) carry the sampled charge less the DAC's moves:
  //   r      = gain[c] * v_s - sum_k up_k * up_step[c][k] + sum_k dn_k * dn_step[c][k]
  // Each rising clock edge with cmp_en latched decides on
  //   e      = r - offset[c] + n_cmp                                           n_cmp ~ N(0, noise[c])
  // and its SR latch settles after the clock gate's comparator clock delay and the regeneration time of a
  // latch with a fitted time constant:
  //   t_d    = cclk_delay[c] + delay_1mv[c] + tau[c] * ln(1 mV / |e|)
  // The controller reads the latch on the next falling clock edge; a decision that has not settled by then
  // reads as the wrong one. The DAC steps, offset and noise are in volts at the comparator's input, x, v_s,
  // sample_offset and ktc in volts at the macro's input; each comes from its own fit, with no default value.
  // noise[c] and ktc[c] are estimates: the first from .noise at the comparator's operating point (ngspice has
  // no periodic noise analysis), the second from the array's capacitance over the fitted gain.

  // PARAMETER READING
  // +params=PATH names the file that twinsar/fit.py writes: one "name value" pair a line, SI units (V, s),
  // a line starting with # is a comment. Names, c = 0 or 1 and k = 0 to 7:
  //   gain_c  up_c_k  dn_c_k  offset_c  noise_c  delay_1mv_c  tau_c  cclk_delay_c  skew_c  sample_offset_c  d2_c
  //   d3_c  ktc_c
  // Missing plusarg, file or name is fatal. +seed=N seeds every random term.
  localparam int MAX_ENTRIES = 512;
  string names[0:MAX_ENTRIES-1];
  real   values[0:MAX_ENTRIES-1];
  int    entries = 0;
  int    seed;

  function automatic real fitted(input string name);
    for (int i = 0; i < entries; i++)
      if (names[i] == name) return values[i];
    $fatal(1, "twinsar_model: parameter %s is not in the params file", name);
    return 0.0;
  endfunction

  function automatic real channel_fitted(input string name, input int c);
    return fitted($sformatf("%s_%0d", name, c));
  endfunction

  real gain[2], offset[2], noise[2], delay_1mv[2], tau[2], cclk_delay[2], skew[2], sample_offset[2], d2[2], d3[2], ktc[2];
  real up_step[2][8], dn_step[2][8];

  initial begin : read_parameters
    string path, name, line;
    real   value;
    int    file, count;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "twinsar_model: +params=PATH is missing");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "twinsar_model: +seed=N is missing");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "twinsar_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      count = $sscanf(line, "%s %f", name, value);
      if (count >= 1 && name.substr(0, 0) == "#") continue;
      if (count == -1 || count == 0) continue;
      if (count != 2) $fatal(1, "twinsar_model: %s: unreadable line '%s'", path, line);
      if (entries == MAX_ENTRIES) $fatal(1, "twinsar_model: %s has more than %0d entries", path, MAX_ENTRIES);
      names[entries]  = name;
      values[entries] = value;
      entries++;
    end
    $fclose(file);
    for (int c = 0; c < 2; c++) begin
      gain[c]          = channel_fitted("gain", c);
      offset[c]        = channel_fitted("offset", c);
      noise[c]         = channel_fitted("noise", c);
      delay_1mv[c]     = channel_fitted("delay_1mv", c);
      tau[c]           = channel_fitted("tau", c);
      cclk_delay[c]    = channel_fitted("cclk_delay", c);
      skew[c]          = channel_fitted("skew", c);
      sample_offset[c] = channel_fitted("sample_offset", c);
      d2[c]            = channel_fitted("d2", c);
      d3[c]            = channel_fitted("d3", c);
      ktc[c]           = channel_fitted("ktc", c);
      for (int k = 0; k < 8; k++) begin
        up_step[c][k] = fitted($sformatf("up_%0d_%0d", c, k));
        dn_step[c][k] = fitted($sformatf("dn_%0d_%0d", c, k));
      end
      if (gain[c] <= 0.0 || noise[c] < 0.0 || ktc[c] < 0.0 || tau[c] < 0.0 || cclk_delay[c] < 0.0)
        $fatal(1, "twinsar_model: %s: channel %0d has a gain, noise or time constant out of range", path, c);
    end
  end

  // RANDOM TERMS
  // One seeded stream: a standard normal value by Box-Muller from two uniform values.
  function automatic real uniform();
    bit [31:0] draw;
    draw = $random(seed);
    return (real'(draw) + 0.5) / 4294967296.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // INPUT AT AN INSTANT
  // vin and vin_slope describe the input about the time vin last changed, so a sampling edge that falls
  // between two updates of the bench still sees the input at its own instant.
  realtime vin_changed = 0;
  always @(vin) vin_changed = $realtime;

  function automatic real input_at(input realtime when);
    return vin + vin_slope * (when - vin_changed) * 1e-12;
  endfunction

  // CLOCK BUFFER
  // The enable is latched while the clock is low, so clk_int never carries a short pulse.
  logic clock_enable, clk_int;
  always @(clk or pd) if (!clk) clock_enable = !pd;
  assign clk_int = clk && clock_enable;

  // CONTROLLER
  logic       cmp[2];
  logic       track[2], cmp_en[2];
  logic [7:0] up[2], dn[2];

  twinsar_ctrl controller (
    .clk(clk_int), .pd(pd), .cmp0(cmp[0]), .cmp1(cmp[1]),
    .track0(track[0]), .track1(track[1]), .cmp_en0(cmp_en[0]), .cmp_en1(cmp_en[1]),
    .up0(up[0]), .dn0(dn[0]), .up1(up[1]), .dn1(dn[1]),
    .dout(dout), .dvalid(dvalid), .dch(dch), .ready(ready)
  );

  // CHANNELS
  real     sampled[2];       // v_s, volts at the input
  real     decided[2];       // e of the latest decision, volts at the comparator input
  real     settle[2];        // t_d of the latest decision, s
  realtime settled_at[2];    // when the latest decision's latch output is valid, ps
  logic    pending[2];       // a decision waits for its read
  logic    samp[2], cmp_gate[2], cclk[2];
  int      late_decisions[2];
  int      decisions[2];

  for (genvar c = 0; c < 2; c++) begin : channel

    // clock gate: both latches transparent while clk_int is low
    always @(clk_int or track[c] or cmp_en[c])
      if (!clk_int) begin
        samp[c]     = track[c];
        cmp_gate[c] = cmp_en[c];
      end
    assign cclk[c] = clk_int && cmp_gate[c];

    // sampling instant
    initial begin
      sampled[c]        = 0.0;
      pending[c]        = 1'b0;
      late_decisions[c] = 0;
      decisions[c]      = 0;
    end

    always @(negedge samp[c]) begin : sample
      real x;
      x = input_at($realtime + skew[c] * 1e12);
      sampled[c] = x + sample_offset[c] + d2[c] * x * x + d3[c] * x * x * x + ktc[c] * normal();
    end

    // decision on the held top plates: the latch shows the wrong value until it has settled
    always @(posedge cclk[c]) begin : decide
      real  residue, moved;
      logic outcome;
      moved = 0.0;
      for (int k = 0; k < 8; k++)
        moved = moved + (up[c][k] ? up_step[c][k] : 0.0) - (dn[c][k] ? dn_step[c][k] : 0.0);
      residue    = gain[c] * sampled[c] - moved;
      decided[c] = residue - offset[c] + noise[c] * normal();
      outcome    = decided[c] > 0.0;
      settle[c]  = cclk_delay[c] + delay_1mv[c] + tau[c] * $ln(1e-3 / ($abs(decided[c]) + 1e-30));
      // A latch still undecided at 10 ns is read wrong at 60 MHz anyway; the limit keeps its late update
      // before the next decision edge, 16.7 ns on.
      if (settle[c] < 0.0) settle[c] = 0.0;
      if (settle[c] > 10e-9) settle[c] = 10e-9;
      settled_at[c] = $realtime + settle[c] * 1e12;
      pending[c]    = 1'b1;
      decisions[c]++;
      cmp[c] = !outcome;
      cmp[c] <= #(settle[c] * 1e12) outcome;
    end

    // decisions that the controller read before they settled
    always @(negedge clk_int)
      if (pending[c]) begin
        if ($realtime < settled_at[c]) late_decisions[c]++;
        pending[c] = 1'b0;
      end

  end

endmodule
