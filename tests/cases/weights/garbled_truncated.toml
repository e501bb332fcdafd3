# garbled: truncated in the middle of a line
lsb_net = "BOT0"
[units]
BOT9 = 237
BOT8 = 128
BOT7 = 68
BOT6 = 36
BOT5 = 20
BOT4 = 10
BOT3 = 6
BOT2 = 3
BOT1 =