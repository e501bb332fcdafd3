# the first marker's device has two rings (margin 1), the second's one (margin 0)
[[cell]]
name = "low_last"
diff = [[0, 0, 2, 1], [10, 0, 12, 1]]
poly = [[0.8, -0.3, 1.2, 1.3], [10.8, -0.3, 11.2, 1.3]]
tap = [
    [-1.1, -1.1, 3.1, -0.8], [-1.1, 1.8, 3.1, 2.1], [-1.1, -0.8, -0.8, 1.8], [2.8, -0.8, 3.1, 1.8],
    [-2.3, -2.3, 4.3, -2.0], [-2.3, 3.0, 4.3, 3.3], [-2.3, -2.0, -2.0, 3.0], [4.0, -2.0, 4.3, 3.0],
    [8.9, -1.1, 13.1, -0.8], [8.9, 1.8, 13.1, 2.1], [8.9, -0.8, 9.2, 1.8], [12.8, -0.8, 13.1, 1.8],
]
marker = [[0.4, 0.5, "rings 1"], [10.4, 0.5, "rings 1"]]
