# A MIM over field, with a device and its wiring beside it and its own plates on metal3 and metal4
fails = []

capm = [[0.0, 0.0, 10.0, 10.0]]
met3 = [[-0.2, -0.2, 10.2, 10.2]]
met4 = [[0.2, 0.2, 9.8, 9.8]]
diff = [[12.0, 4.0, 12.6, 4.42]]
poly = [[12.225, 3.87, 12.375, 4.55]]
li1 = [[12.0, 4.08, 12.17, 4.34]]
met1 = [[11.95, 4.05, 12.2, 4.37], [10.5, -3.0, 10.8, 12.0]]
nwell = [[-5.0, 12.0, 15.0, 16.0]]
