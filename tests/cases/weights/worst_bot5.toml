# BOT7 = 86 and BOT5 = 26, margins -1 at BOT7 and -3 at BOT5 (worst)
lsb_net = "BOT0"
[units]
BOT9 = 237
BOT8 = 128
BOT7 = 86
BOT6 = 36
BOT5 = 26
BOT4 = 10
BOT3 = 6
BOT2 = 3
BOT1 = 2
BOT0 = 1
BOTP = 16
BOTH = 1
