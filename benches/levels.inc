.param level_0 = 0.27421875 ; +175.50 LSB, code 431
.param level_1 = -0.27421875 ; -175.50 LSB, code 80
.param level_2 = -0.38828125 ; -248.50 LSB, code 7
.param level_3 = 0.15078125 ; +96.50 LSB, code 352
.param level_4 = -0.1996875 ; -127.80 LSB, code 128
.param level_5 = 0.38671875 ; +247.50 LSB, code 503
.param level_6 = -0.15078125 ; -96.50 LSB, code 159
.param level_7 = -0.0003125 ; -0.20 LSB, code 255
.param level_8 = 0.0003125 ; +0.20 LSB, code 256
.param level_9 = 0.2003125 ; +128.20 LSB, code 384
.param level_10 = 0.09921875 ; +63.50 LSB, code 319
.param level_11 = -0.09921875 ; -63.50 LSB, code 192
.param level_12 = 0.38359375 ; +245.50 LSB, code 501
.param level_13 = -0.38359375 ; -245.50 LSB, code 10
.param level_14 = 0.27421875 ; +175.50 LSB, code 431
.param level_15 = -0.27421875 ; -175.50 LSB, code 80
