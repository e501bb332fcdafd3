# the first marker's device has one ring (margin 0), the second's two (margin 1)
[[cell]]
name = "low_first"
diff = [[0, 0, 2, 1], [10, 0, 12, 1]]
poly = [[0.8, -0.3, 1.2, 1.3], [10.8, -0.3, 11.2, 1.3]]
tap = [
    [-1.1, -1.1, 3.1, -0.8], [-1.1, 1.8, 3.1, 2.1], [-1.1, -0.8, -0.8, 1.8], [2.8, -0.8, 3.1, 1.8],
    [8.9, -1.1, 13.1, -0.8], [8.9, 1.8, 13.1, 2.1], [8.9, -0.8, 9.2, 1.8], [12.8, -0.8, 13.1, 1.8],
    [7.7, -2.3, 14.3, -2.0], [7.7, 3.0, 14.3, 3.3], [7.7, -2.0, 8.0, 3.0], [14.0, -2.0, 14.3, 3.0],
]
marker = [[0.4, 0.5, "rings 1"], [10.4, 0.5, "rings 1"]]
