// Self-checking bench of the twinsar controller inside the real-number model, PD raised and released at every clock phase.
`timescale 1ns / 1ps

module ctrl_logic;

  // The model runs with an ideal converter's parameters (tests/cases/logic_ideal.params: no noise, offset,
  // skew or distortion, exact binary weights), so each word's expected code is exact: each input level
  // sits at the centre of its code, and holds from 3.5 cycles before its sampling edge to 2.5 after it.
  //
  // Expected timing, from the pins table, counting rising edges of CLK from PD's fall (the first one after
  // the fall is edge 1): READY rises on edge 60, where channel 0's first frame starts; channel 0 samples on
  // the falling edge after edge 62, channel 1 six cycles later, and so on every 6 cycles; word j leaves on
  // edge 72 + 6 j with DVALID for one cycle and DCH = j mod 2. PD falls and rises at 16 phases of the clock
  // period, never on an edge itself, where the synchronizer may take either edge. Each channel's frames start
  // one frame early, unread (channel 0 on edge 48, channel 1 on edge 54), and its track is high after the first
  // two edges of each frame.

  localparam real PERIOD = 1000.0 / 60.0;
  localparam real FULL_SCALE = 0.8;
  localparam real LSB = FULL_SCALE / 512.0;
  localparam int  FIRST_FRAME = 60;
  localparam int  FIRST_WORD = 72;
  localparam int  WARM_FRAME = 48;
  localparam int  PHASES = 16;
  localparam int  FRAME = 12;
  localparam int  SHOWN = 20;           // failures printed in full
  localparam int  SWEEP_WORDS = 520;    // every code once, then eight levels at full scale and beside zero
  localparam int  SHORT_WORDS = 5;      // words of each short wake

  logic       clk = 1'b0;
  logic       pd = 1'bx;
  real        vin = 0.0;
  real        vin_slope = 0.0;
  logic [8:0] dout;
  logic       dvalid, dch, ready;

  twinsar_model model (.clk, .pd, .vin, .vin_slope, .dout, .dvalid, .dch, .ready);

  // CLOCK
  always #(PERIOD / 2) clk = !clk;

  // IDEAL CODE
  function automatic int ideal_code(real level);
    int code;
    code = $rtoi($floor(level / LSB)) + 256;
    return code < 0 ? 0 : code > 511 ? 511 : code;
  endfunction

  function automatic real code_centre(int code);
    return (code - 256 + 0.5) * LSB;
  endfunction

  // FAILURES
  int failures = 0;
  int checks = 0;
  int words_checked = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, message);
    if (failures == SHOWN) $display("(further failures counted, not shown)");
  endtask

  // EDGE COUNT AND LEVELS
  // levels[j] is the input that word j of the present wake must convert.
  int  edges = 0;
  real levels[$];
  int  wake = 0;

  event counted;  // edges has taken the present rising edge

  always @(posedge pd) edges = 0;
  always @(negedge pd) edges = 0;

  always @(posedge clk) begin
    if (!pd) begin
      edges++;
      -> counted;
      // Level j goes on at edge 59 + 6 j, 3.5 cycles before its sampling edge.
      if (edges >= FIRST_FRAME - 1 && (edges - (FIRST_FRAME - 1)) % 6 == 0) begin
        int j;
        j = (edges - (FIRST_FRAME - 1)) / 6;
        vin = j < levels.size() ? levels[j] : 0.0;
      end
    end
  end

  // CHECKS
  // Every falling edge, half a cycle after the rising edge that the outputs follow.
  always @(negedge clk) begin
    int  j;
    int  expected;
    bit  strobe;
    checks++;
    // Icarus 13 reads $isunknown of a concatenation as 1: each output is tested alone.
    if ($isunknown(dout) || $isunknown(dvalid) || $isunknown(dch) || $isunknown(ready))
      fail($sformatf("unknown output: dout %b dvalid %b dch %b ready %b", dout, dvalid, dch, ready));
    else if (pd) begin
      if (ready) fail("READY high in power-down");
      if (dvalid) fail("DVALID high in power-down");
    end else begin
      if (ready !== (edges >= FIRST_FRAME))
        fail($sformatf("READY %b after edge %0d of wake %0d", ready, edges, wake));
      for (int c = 0; c < 2; c++) begin
        bit tracking;
        tracking = edges >= WARM_FRAME + 6 * c && (edges - WARM_FRAME - 6 * c) % FRAME < 2;
        if (model.track[c] !== tracking)
          fail($sformatf("track%0d %b after edge %0d of wake %0d", c, model.track[c], edges, wake));
      end
      strobe = edges >= FIRST_WORD && (edges - FIRST_WORD) % 6 == 0;
      if (dvalid !== strobe)
        fail($sformatf("DVALID %b after edge %0d of wake %0d", dvalid, edges, wake));
      else if (strobe) begin
        j = (edges - FIRST_WORD) / 6;
        if (j < levels.size()) begin
          words_checked++;
          expected = ideal_code(levels[j]);
          if (dout !== 9'(expected))
            fail($sformatf("word %0d of wake %0d: DOUT %0d, expected %0d (vin %0.6f V)",
                           j, wake, dout, expected, levels[j]));
          if (dch !== 1'(j % 2))
            fail($sformatf("word %0d of wake %0d: DCH %b, expected %0d", j, wake, dch, j % 2));
        end
      end
    end
  end

  // An asynchronous reset: READY and DVALID fall as PD rises, whatever the clock does.
  always @(posedge pd) begin
    #0.001;
    checks++;
    if (ready !== 1'b0 || dvalid !== 1'b0)
      fail($sformatf("READY %b DVALID %b just after PD rose", ready, dvalid));
  end

  // STIMULUS
  integer seed = 1;

  // The input before word 0's level: the complement of its code, so a sample taken early shows.
  task automatic release_pd(int phase);
    @(posedge clk);
    #(PERIOD * (phase + 0.5) / PHASES);
    pd = 1'b0;
    wake++;
    vin = code_centre(511 - ideal_code(levels[0]));
  endtask

  // PD rises at a frame position of channel 0 (rising edge 60 + 12 k + position) and a clock phase.
  task automatic raise_pd(int position, int phase);
    do @counted; while (!(edges >= FIRST_WORD + 6 * SHORT_WORDS && (edges - FIRST_FRAME) % FRAME == position));
    #(PERIOD * (phase + 0.5) / PHASES);
    pd = 1'b1;
  endtask

  task automatic random_levels(int count);
    levels.delete();
    for (int j = 0; j < count; j++) levels.push_back(code_centre($unsigned($random(seed)) % 512));
  endtask

  initial begin
    int order[512];
    int swap, other;

    // Power-up: PD unknown while the supply ramps, then high for ten cycles.
    #1 pd = 1'b1;
    repeat (10) @(posedge clk);

    // SWEEP: every code once in a shuffled order, then levels at and beyond full scale and beside zero.
    foreach (order[code]) order[code] = code;
    for (int code = 511; code > 0; code--) begin
      other = $unsigned($random(seed)) % (code + 1);
      swap = order[code];
      order[code] = order[other];
      order[other] = swap;
    end
    levels.delete();
    foreach (order[code]) levels.push_back(code_centre(order[code]));
    levels.push_back(0.45);
    levels.push_back(-0.45);
    levels.push_back(0.4);
    levels.push_back(-0.4);
    levels.push_back(0.5 * LSB);
    levels.push_back(-0.5 * LSB);
    levels.push_back(0.4 - 0.5 * LSB);
    levels.push_back(-0.4 + 0.5 * LSB);
    if (levels.size() != SWEEP_WORDS) $fatal(1, "sweep of %0d levels", levels.size());
    release_pd(0);
    do @counted; while (edges < FIRST_WORD + 6 * (levels.size() - 1));

    // WAKES: PD raised at every frame position and clock phase, released at every clock phase.
    for (int position = 0; position < FRAME; position++)
      for (int phase = 0; phase < PHASES; phase++) begin
        raise_pd(position, (phase + position) % PHASES);
        repeat (1 + $unsigned($random(seed)) % 4) @(posedge clk);
        random_levels(SHORT_WORDS + 3);
        release_pd(phase);
      end
    do @counted; while (edges < FIRST_WORD + 6 * (SHORT_WORDS + 2));
    @(negedge clk);

    // The sweep's words, and five or more of each of the 192 wakes.
    if (words_checked < SWEEP_WORDS + FRAME * PHASES * SHORT_WORDS)
      fail($sformatf("only %0d words checked", words_checked));
    $display("wakes = %0d", wake);
    $display("words = %0d", words_checked);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
