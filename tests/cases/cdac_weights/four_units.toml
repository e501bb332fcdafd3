lsb_net = "BOT0"
[units]
BOT3 = 1
BOT2 = 1
BOT1 = 1
BOT0 = 1
