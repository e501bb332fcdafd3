lsb_net = "BOT0"
[units]
BOT1 = 2
BOT0 =
