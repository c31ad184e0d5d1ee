* dac_array, extracted
.subckt dac_array OUT
C0 OUT 0 1f
.ends
