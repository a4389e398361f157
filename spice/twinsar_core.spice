.include spice/channel.spice

.subckt twinsar_core vinp vinn vrefp vrefn clk pd clk_int
+ track0 track1 cmp_en0 cmp_en1
+ up0_7 up0_6 up0_5 up0_4 up0_3 up0_2 up0_1 up0_0 dn0_7 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0
+ up1_7 up1_6 up1_5 up1_4 up1_3 up1_2 up1_1 up1_0 dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
+ cmp0 cmp1 vdd vss

* SHARED
xclkbuf clk pd clk_int vdd vss clkbuf
xbias pd vbn vdd vss bias

* CHANNELS
xchannel0 vinp vinn vrefp vrefn clk_int track0 cmp_en0
+ up0_7 up0_6 up0_5 up0_4 up0_3 up0_2 up0_1 up0_0 dn0_7 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0
+ cmp0 vbn vdd vss channel
xchannel1 vinp vinn vrefp vrefn clk_int track1 cmp_en1
+ up1_7 up1_6 up1_5 up1_4 up1_3 up1_2 up1_1 up1_0 dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
+ cmp1 vbn vdd vss channel
.ends twinsar_core
