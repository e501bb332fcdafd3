# continuous tap round three sides and most of the fourth, the right side stopping one tap width (0.29 um)
# short of the top side
[[cell]]
name = "one_tap_short"
diff = [[0, 0, 2, 1]]
poly = [[0.8, -0.3, 1.2, 1.3]]
tap = [[-1.1, -1.1, 3.1, -0.8], [-1.1, 1.8, 3.1, 2.1], [-1.1, -0.8, -0.8, 1.8], [2.8, -0.8, 3.1, 1.51]]
marker = [[0.4, 0.5, "rings 1"]]
