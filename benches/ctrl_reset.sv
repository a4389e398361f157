// Reset test of twinsar_ctrl: every register starts unknown, PD alone must bring every output to a known level.
`timescale 1ns / 1ps

module ctrl_reset;

  // Icarus keeps four states, and every variable of the controller starts as x, as its flops may at power-up.
  // The test first proves that the outputs are unknown before PD, so that it cannot pass by a silent default.

  localparam real PERIOD = 1000.0 / 60.0;
  localparam int RELEASES = 16;       // PD released at 16 phases of the clock
  localparam int CYCLES_AFTER = 200;  // wake-up (60) and eleven whole frames

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic       cmp0 = 1'bx;
  logic       cmp1 = 1'bx;
  logic       track0, track1, cmp_en0, cmp_en1, dvalid, dch, ready;
  logic [7:0] up0, dn0, up1, dn1;
  logic [8:0] dout;

  twinsar_ctrl controller (.*);

  // OUTPUTS
  localparam int PORTS = 12;
  logic [PORTS-1:0] unknown, ever_unknown;
  int               checks = 0;

  always_comb begin
    unknown[0]  = $isunknown(track0);
    unknown[1]  = $isunknown(track1);
    unknown[2]  = $isunknown(cmp_en0);
    unknown[3]  = $isunknown(cmp_en1);
    unknown[4]  = $isunknown(up0);
    unknown[5]  = $isunknown(dn0);
    unknown[6]  = $isunknown(up1);
    unknown[7]  = $isunknown(dn1);
    unknown[8]  = $isunknown(dout);
    unknown[9]  = $isunknown(dvalid);
    unknown[10] = $isunknown(dch);
    unknown[11] = $isunknown(ready);
  end

  task automatic check(string where);
    checks++;
    if (unknown != '0 && (unknown & ~ever_unknown) != '0)
      $display("unknown after reset at %0.3f ns (%s): mask %b", $realtime, where, unknown);
    ever_unknown |= unknown;
  endtask

  // CLOCK
  always #(PERIOD / 2) clk = !clk;

  // COMPARATORS
  // A comparator's latch is unknown until its first decision; then each decision is random.
  integer seed = 1;
  always @(posedge clk) begin
    if (!pd && cmp_en0 === 1'b1) cmp0 <= $random(seed);
    if (!pd && cmp_en1 === 1'b1) cmp1 <= $random(seed);
  end

  // SEQUENCE
  initial begin
    ever_unknown = '0;
    // Before PD: four cycles with the clock running and every register unknown.
    repeat (4) @(negedge clk);
    if (unknown != '1) begin
      $display("outputs not unknown before reset: %b", unknown);
      $fatal(1, "registers did not start unknown");
    end
    for (int release_phase = 0; release_phase < RELEASES; release_phase++) begin
      // PD rises a quarter cycle after a falling edge, and falls at one of 16 phases.
      @(negedge clk);
      #(PERIOD / 4);
      pd = 1'b1;
      #0.001 check("PD rise");
      repeat (3) begin
        @(posedge clk);
        #0.001 check("PD high");
      end
      @(posedge clk);
      #(PERIOD * (release_phase + 0.5) / RELEASES);
      pd = 1'b0;
      cmp0 = 1'bx;
      cmp1 = 1'bx;
      #0.001 check("PD fall");
      repeat (CYCLES_AFTER) begin
        @(posedge clk);
        #0.001 check("rising edge");
        @(negedge clk);
        #0.001 check("falling edge");
      end
    end
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
