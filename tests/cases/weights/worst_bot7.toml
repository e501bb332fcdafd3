# BOT7 = 86 and BOT5 = 24, margins -3 at BOT7 (worst) and -1 at BOT5
lsb_net = "BOT0"
[units]
BOT9 = 237
BOT8 = 128
BOT7 = 86
BOT6 = 36
BOT5 = 24
BOT4 = 10
BOT3 = 6
BOT2 = 3
BOT1 = 2
BOT0 = 1
BOTP = 16
BOTH = 1
