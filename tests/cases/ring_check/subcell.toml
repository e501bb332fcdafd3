# the device and its marker in a cell placed at (5, 3), the ring in the top cell
[[cell]]
name = "subcell_top"
tap = [[3.9, 1.9, 8.1, 2.2], [3.9, 4.8, 8.1, 5.1], [3.9, 2.2, 4.2, 4.8], [7.8, 2.2, 8.1, 4.8]]
instances = [["device", 5, 3]]

[[cell]]
name = "device"
diff = [[0, 0, 2, 1]]
poly = [[0.8, -0.3, 1.2, 1.3]]
marker = [[0.4, 0.5, "rings 1"]]
