* TIA input: 0.9 V through 10 kOhm, 20 pF across. vsense reads the current that reaches the amplifier.
vtia tia 0 0.9
vsense tia sense 0
rtia sense out 10k
ctia out tia 20p
