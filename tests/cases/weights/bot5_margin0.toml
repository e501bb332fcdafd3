# BOT5 = 23 (20 plus its margin of 3), margin exactly 0
lsb_net = "BOT0"
[units]
BOT9 = 237
BOT8 = 128
BOT7 = 68
BOT6 = 36
BOT5 = 23
BOT4 = 10
BOT3 = 6
BOT2 = 3
BOT1 = 2
BOT0 = 1
BOTP = 16
BOTH = 1
