[[cell]]
name = "two_rings"
diff = [[0, 0, 2, 1]]
poly = [[0.8, -0.3, 1.2, 1.3]]
tap = [
    [-1.1, -1.1, 3.1, -0.8], [-1.1, 1.8, 3.1, 2.1], [-1.1, -0.8, -0.8, 1.8], [2.8, -0.8, 3.1, 1.8],
    [-2.3, -2.3, 4.3, -2.0], [-2.3, 3.0, 4.3, 3.3], [-2.3, -2.0, -2.0, 3.0], [4.0, -2.0, 4.3, 3.0],
]
marker = [[0.4, 0.5, "rings 2"]]
