# the right side is broken by 0.275 um, just wider than the tap spacing of 0.27 um (difftap.3)
[[cell]]
name = "gap_legal"
diff = [[0, 0, 2, 1]]
poly = [[0.8, -0.3, 1.2, 1.3]]
tap = [[-1.1, -1.1, 3.1, -0.8], [-1.1, 1.8, 3.1, 2.1], [-1.1, -0.8, -0.8, 1.8], [2.8, -0.8, 3.1, 0.35], [2.8, 0.625, 3.1, 1.8]]
marker = [[0.4, 0.5, "rings 1"]]
