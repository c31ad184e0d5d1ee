# A MIM lying wholly over an nwell and a metal1 plate, so that it straddles neither
fails = []

capm = [[0.0, 0.0, 10.0, 10.0]]
met3 = [[-0.2, -0.2, 10.2, 10.2]]
nwell = [[-2.0, -2.0, 12.0, 12.0]]
met1 = [[-1.0, -1.0, 11.0, 11.0]]
