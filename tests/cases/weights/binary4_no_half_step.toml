# binary 8, 4, 2, 1 without BOTH (no half step, bound 0.5 LSB)
lsb_net = "BOT0"
[units]
BOT3 = 8
BOT2 = 4
BOT1 = 2
BOT0 = 1
