# the right side is moved 0.3 um out, so it meets the bottom and top bars at their corners only
[[cell]]
name = "corner_touch"
diff = [[0, 0, 2, 1]]
poly = [[0.8, -0.3, 1.2, 1.3]]
tap = [[-1.1, -1.1, 3.1, -0.8], [-1.1, 1.8, 3.1, 2.1], [-1.1, -0.8, -0.8, 1.8], [3.1, -0.8, 3.4, 1.8]]
marker = [[0.4, 0.5, "rings 1"]]
