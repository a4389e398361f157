// Sequences both SAR channels of twinsar, interleaves their words and times the wake-up from power-down.
module twinsar_ctrl (
  input  logic       clk,      // clk_int, parked low in power-down
  input  logic       pd,       // asynchronous, 1 = power-down and reset
  input  logic       cmp0,     // 1 = channel input above its DAC level
  input  logic       cmp1,
  output logic       track0,
  output logic       track1,
  output logic       cmp_en0,
  output logic       cmp_en1,
  output logic [7:0] up0,
  output logic [7:0] dn0,
  output logic [7:0] up1,
  output logic [7:0] dn1,
  output logic [8:0] dout,     // offset binary, first decision in bit 8
  output logic       dvalid,
  output logic       dch,
  output logic       ready
);

  localparam int FRAME = 12;
  localparam int CHANNEL_OFFSET = 6;
  localparam int FIRST_FRAME_EDGE = 60;  // counted from the first rising edge after PD falls
  localparam int WARM_FRAME_EDGE = FIRST_FRAME_EDGE - FRAME;  // one unread frame of each channel first

  // RESET SYNCHRONIZER
  // PD sets both flops at once; its release reaches the rest of the logic after two rising edges.
  logic [1:0] sync;
  logic       rst;

  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b11;
    else    sync <= {sync[0], 1'b0};

  assign rst = sync[1];

  // WAKE COUNT AND FRAME POSITION
  // Edges 1 and 2 clear the synchronizer, so wake counts from edge 3 and reaches its end at edge 60.
  // Through power-down the top plates float far from VREFP, so a channel's first track after a release
  // recharges them and disturbs the other channel's decisions. The frames therefore start one frame early, at
  // edge 48, and the words of those two conversions are dropped: each read frame follows a conversion of its
  // own channel, as in steady state.
  logic [5:0] wake;
  logic [3:0] edge_next;  // number of the coming rising edge in channel 0's frame
  logic       running;
  logic       go;

  assign go = running || wake == 6'(WARM_FRAME_EDGE - 3);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      wake      <= '0;
      ready     <= 1'b0;
      running   <= 1'b0;
      edge_next <= '0;
    end else begin
      if (!ready) wake <= wake + 6'd1;
      if (wake == 6'(FIRST_FRAME_EDGE - 3)) ready <= 1'b1;
      if (go) begin
        running   <= 1'b1;
        edge_next <= edge_next == 4'(FRAME - 1) ? 4'd0 : edge_next + 4'd1;
      end
    end

  logic [1:0][3:0] position;  // number of the coming rising edge in each channel's frame
  logic [1:0]      start;
  logic [1:0]      cmp;

  assign position[0] = edge_next;
  assign position[1] = edge_next < 4'(CHANNEL_OFFSET) ? edge_next + 4'(CHANNEL_OFFSET)
                                                      : edge_next - 4'(CHANNEL_OFFSET);
  assign start = {go && position[1] == 4'd0, go && position[0] == 4'd0};
  assign cmp   = {cmp1, cmp0};

  // TRACK, COMPARATOR ENABLE AND DECISIONS
  // Reads happen on the falling edge after each comparator clock pulse. gated copies the clock
  // gate's latch (cmp_en taken at a falling edge), so it is high exactly when a pulse came.
  logic [1:0]      track, cmp_en, active, converted, gated;
  logic [1:0][7:0] mask, up_bits, dn_bits;
  logic [1:0][8:0] result;

  for (genvar c = 0; c < 2; c++) begin : channel

    always_ff @(posedge clk or posedge rst)
      if (rst) begin
        track[c]     <= 1'b0;
        cmp_en[c]    <= 1'b0;
        active[c]    <= 1'b0;
        converted[c] <= 1'b0;
      end else if (start[c]) begin
        track[c]  <= 1'b1;
        active[c] <= 1'b1;
      end else if (active[c] && position[c] == 4'd2) begin
        track[c]     <= 1'b0;
        cmp_en[c]    <= 1'b1;
        converted[c] <= ready;  // the unread frames give no word
      end else if (active[c] && position[c] == 4'd11) begin
        cmp_en[c] <= 1'b0;
      end

    always_ff @(negedge clk or posedge rst)
      if (rst) begin
        gated[c]   <= 1'b0;
        mask[c]    <= '0;
        up_bits[c] <= '0;
        dn_bits[c] <= '0;
        result[c]  <= '0;
      end else begin
        gated[c] <= cmp_en[c];
        if (track[c]) begin
          mask[c]    <= 8'h80;
          up_bits[c] <= '0;
          dn_bits[c] <= '0;
        end else if (gated[c]) begin
          mask[c]    <= mask[c] >> 1;
          up_bits[c] <= up_bits[c] | (mask[c] & {8{cmp[c]}});
          dn_bits[c] <= dn_bits[c] | (mask[c] & {8{!cmp[c]}});
          result[c]  <= {result[c][7:0], cmp[c]};
        end
      end

  end

  // The DAC returns to mid on the falling edge after track rises, never on a rising edge, where the
  // other channel decides. No gate by track follows the registers.
  assign up0 = up_bits[0];
  assign dn0 = dn_bits[0];
  assign up1 = up_bits[1];
  assign dn1 = dn_bits[1];

  assign track0  = track[0];
  assign track1  = track[1];
  assign cmp_en0 = cmp_en[0];
  assign cmp_en1 = cmp_en[1];

  // OUTPUT WORD
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      dout   <= '0;
      dvalid <= 1'b0;
      dch    <= 1'b0;
    end else begin
      dvalid <= start[0] && converted[0] || start[1] && converted[1];
      if (start[0] && converted[0]) begin
        dout <= result[0];
        dch  <= 1'b0;
      end else if (start[1] && converted[1]) begin
        dout <= result[1];
        dch  <= 1'b1;
      end
    end

endmodule
