lsb_net = "BOT0"
[units]
BOT2 = 4
BOT1 = 2
BOT0 = 1
