* dac_array
.subckt dac_array OUT
.ends
