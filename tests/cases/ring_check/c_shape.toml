# continuous tap on three sides, the right side missing
[[cell]]
name = "c_shape"
diff = [[0, 0, 2, 1]]
poly = [[0.8, -0.3, 1.2, 1.3]]
tap = [[-1.1, -1.1, 3.1, -0.8], [-1.1, 1.8, 3.1, 2.1], [-1.1, -0.8, -0.8, 1.8]]
marker = [[0.4, 0.5, "rings 1"]]
