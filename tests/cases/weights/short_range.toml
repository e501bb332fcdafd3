# BOT9 = 236, the weights sum to 510 and cover only +-511 LSB
lsb_net = "BOT0"
[units]
BOT9 = 236
BOT8 = 128
BOT7 = 68
BOT6 = 36
BOT5 = 20
BOT4 = 10
BOT3 = 6
BOT2 = 3
BOT1 = 2
BOT0 = 1
BOTP = 16
BOTH = 1
