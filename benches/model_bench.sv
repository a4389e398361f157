// Drives the twinsar model with a sine or a list of held levels and writes its words.
`timescale 1ps / 1fs

module model_bench;

  // SETTINGS
  // +words=N      words to write
  // +out=PATH     one word a line: channel, code
  // +amplitude=V +frequency=HZ   a sine, differential volts; or
  // +levels=PATH  one differential level a line, optionally followed by its slope in V/s: the input at its
  //               sampling edge, on a ramp from the sample before it (a held level without a slope)
  localparam real PERIOD = 1e12 / 60e6;   // ps
  localparam real PD_TIME = 200e3;        // ps of power-down before the release

  logic       clk = 1'b0, pd = 1'b0;
  real        vin = 0.0, vin_slope = 0.0;
  logic [8:0] dout;
  logic       dvalid, dch, ready;

  twinsar_model dut (.clk, .pd, .vin, .vin_slope, .dout, .dvalid, .dch, .ready);

  int    words, written = 0, out, level_file, next_level = 0;
  real   amplitude, frequency;
  real   levels[$], slopes[$];
  realtime level_at;   // the sampling edge that the present level is set for
  string path;
  logic  sine;

  initial begin
    real level, slope;
    string line;
    int count;
    if (!$value$plusargs("words=%d", words)) $fatal(1, "model_bench: +words=N is missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_bench: +out=PATH is missing");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "model_bench: cannot write %s", path);
    if ($value$plusargs("levels=%s", path)) begin
      sine = 1'b0;
      level_file = $fopen(path, "r");
      if (level_file == 0) $fatal(1, "model_bench: cannot open %s", path);
      while ($fgets(line, level_file)) begin
        count = $sscanf(line, "%f %f", level, slope);
        if (count <= 0) continue;
        levels.push_back(level);
        slopes.push_back(count == 2 ? slope : 0.0);
      end
      if (levels.size() < words) $fatal(1, "model_bench: %s has %0d levels, %0d words asked", path, levels.size(), words);
      vin = levels[0];
    end else if ($value$plusargs("amplitude=%f", amplitude) && $value$plusargs("frequency=%f", frequency)) begin
      sine = 1'b1;
    end else $fatal(1, "model_bench: give +levels=PATH or +amplitude=V and +frequency=HZ");
  end

  // CLOCK AND INPUT
  // The sine is set 1 ps before each clock edge with its slope, so each sampling edge sees it at its instant.
  initial begin
    real t;
    // PD rises after time 0, so that its edge resets the controller as a supply ramp with PD high does
    #(1e3) pd = 1'b1;
    #(PD_TIME) pd = 1'b0;
    forever begin
      #(PERIOD / 2 - 1.0);
      if (sine) begin
        t = ($realtime + 1.0) * 1e-12;
        vin_slope = amplitude * 6.283185307179586 * frequency * $cos(6.283185307179586 * frequency * t);
        vin = amplitude * $sin(6.283185307179586 * frequency * t) - vin_slope * 1e-12;
      end
      #(1.0) clk = !clk;
    end
  end

  // WATCHDOG
  // 60 cycles of wake-up, then a word every 6 cycles
  initial begin
    #(PD_TIME + 1e3 + (words * 6 + 100) * PERIOD);
    $fatal(1, "model_bench: %0d of %0d words by the end of their time", written, words);
  end

  // LEVELS
  // Each level is the input at its sampling edge, on a ramp of its slope set up at the edge before: channel 0
  // samples first 2.5 periods after READY rises, and each later sample 6 periods after the one before.
  task automatic set_level(input int number, input realtime at);
    level_at  = at;
    vin_slope = slopes[number];
    vin       = levels[number] - slopes[number] * (at - $realtime) * 1e-12;
  endtask

  always @(posedge ready) if (!sine) set_level(0, $realtime + 2.5 * PERIOD);

  always @(negedge dut.samp[0] or negedge dut.samp[1])
    if (!sine && ready && next_level < levels.size()) begin
      if ($realtime < level_at - 1.0 || $realtime > level_at + 1.0)
        $fatal(1, "model_bench: a sampling edge at %0.1f ps, level %0d set for %0.1f ps", $realtime, next_level,
               level_at);
      next_level++;
      if (next_level < levels.size()) set_level(next_level, $realtime + 6 * PERIOD);
    end

  // WORDS
  always @(negedge clk)
    if (dvalid) begin
      $fdisplay(out, "%0d %0d", dch, dout);
      written++;
      if (written == words) begin
        $fclose(out);
        $display("late_decisions = %0d %0d", dut.late_decisions[0], dut.late_decisions[1]);
        $display("decisions = %0d %0d", dut.decisions[0], dut.decisions[1]);
        $finish;
      end
    end

endmodule
