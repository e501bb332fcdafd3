# binary 8, 4, 2, 1 with the half step and no BOTP, covers +-16 LSB
lsb_net = "BOT0"
[units]
BOT3 = 8
BOT2 = 4
BOT1 = 2
BOT0 = 1
BOTH = 1
