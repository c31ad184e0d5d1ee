# A MIM whose bottom edge crosses a poly gate strip and whose right edge crosses an li1 strip
# Boxes in um as [x0, y0, x1, y1]
fails = ["poly", "li1"]

capm = [[0.0, 0.0, 10.0, 10.0]]
met3 = [[-0.2, -0.2, 10.2, 10.2]]
poly = [[3.0, -2.0, 3.15, 4.0]]
li1 = [[8.0, 5.0, 12.0, 5.17]]
