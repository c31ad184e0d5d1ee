# A MIM over a whole minimum nfet and its contacts: no edge of the capm crosses the device, but
# the kit's deck still flags every device edge under the capm
fails = ["diff", "poly", "li1", "met1"]

capm = [[0.0, 0.0, 10.0, 10.0]]
met3 = [[-0.2, -0.2, 10.2, 10.2]]
diff = [[4.0, 4.0, 4.6, 4.42]]
poly = [[4.225, 3.87, 4.375, 4.55]]
li1 = [[4.0, 4.08, 4.17, 4.34]]
met1 = [[3.95, 4.05, 4.2, 4.37]]
