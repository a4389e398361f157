// Wraps twinsar_ctrl for d_cosim: one input vector, and output vectors of at most 32 bits.
module twinsar_ctrl_cosim (
  input  wire [3:0]  ctrl_in,   // {clk, pd, cmp0, cmp1}
  output wire [11:0] word,      // {dout, dvalid, dch, ready}
  output wire [17:0] channel0,  // {track0, cmp_en0, up0, dn0}
  output wire [17:0] channel1   // {track1, cmp_en1, up1, dn1}
);

  // The d_cosim shim of ngspice reads output bits with a 32-bit mask, so no vector may be wider.
  // Ports reach d_cosim sorted by storage size, then in declaration order, so word (16-bit
  // storage) comes first, then channel0 and channel1. The cosim make rule checks that order.

  wire       track0, track1, cmp_en0, cmp_en1, dvalid, dch, ready;
  wire [7:0] up0, dn0, up1, dn1;
  wire [8:0] dout;

  twinsar_ctrl controller (
    .clk(ctrl_in[3]), .pd(ctrl_in[2]), .cmp0(ctrl_in[1]), .cmp1(ctrl_in[0]),
    .track0(track0), .track1(track1), .cmp_en0(cmp_en0), .cmp_en1(cmp_en1),
    .up0(up0), .dn0(dn0), .up1(up1), .dn1(dn1),
    .dout(dout), .dvalid(dvalid), .dch(dch), .ready(ready)
  );

  assign word     = {dout, dvalid, dch, ready};
  assign channel0 = {track0, cmp_en0, up0, dn0};
  assign channel1 = {track1, cmp_en1, up1, dn1};

endmodule
