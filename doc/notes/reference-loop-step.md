# Reference loop step response

The reference is 32 unit cells whose cascode drains feed their own gates, so M1 and M3 form a two-device loop around gref. It is driven by the PMOS fold's output, a high-impedance current source.

The reference_step testbench adds 50 nA (5% of I_t) into gref with a 1 ns edge at code 255, with the TIA load on OUT. At ss_cold, on the schematic netlists, gref moves by 5.2 mV, overshoots by 0.66% of the step and stays within 2% of its final value from 0.63 us after the edge (`signoff sim signoff/meanta.toml reference_step --corner ss_cold`). The loop is well damped at its slowest corner. No row judges this figure.

A step in IREF itself reaches gref much more slowly, because the input diode's gate node carries the gates of 167 trim units (about 200 pF) behind roughly 150 kOhm, a time constant near 30 us. The gate line's time constant (13.1 ms at ff_hot to 27.4 ms at ss_cold) still dominates every trim and power-up wait.
