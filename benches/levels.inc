.param level_0 = 0.27421875 ; +175.50 LSB, code 431, +7.01 V/us
.param level_1 = -0.27421875 ; -175.50 LSB, code 80, -7.01 V/us
.param level_2 = -0.38828125 ; -248.50 LSB, code 7, +2.96 V/us
.param level_3 = 0.15078125 ; +96.50 LSB, code 352, -9.94 V/us
.param level_4 = -0.1996875 ; -127.80 LSB, code 128, +9.08 V/us
.param level_5 = 0.38671875 ; +247.50 LSB, code 503, -3.14 V/us
.param level_6 = -0.15078125 ; -96.50 LSB, code 159, +9.94 V/us
.param level_7 = -0.0003125 ; -0.20 LSB, code 255, -10.96 V/us
.param level_8 = 0.0003125 ; +0.20 LSB, code 256, +10.96 V/us
.param level_9 = 0.2003125 ; +128.20 LSB, code 384, -9.07 V/us
.param level_10 = 0.09921875 ; +63.50 LSB, code 319, +10.53 V/us
.param level_11 = -0.09921875 ; -63.50 LSB, code 192, -10.53 V/us
.param level_12 = 0.38359375 ; +245.50 LSB, code 501, +3.49 V/us
.param level_13 = -0.38359375 ; -245.50 LSB, code 10, -3.49 V/us
.param level_14 = 0.27421875 ; +175.50 LSB, code 431, +7.01 V/us
.param level_15 = -0.27421875 ; -175.50 LSB, code 80, -7.01 V/us
