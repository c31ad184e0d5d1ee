# Cascode headroom of the array

Each array cell stacks the unit source M2 (three W 0.42 um, L 18.3 um segments), the cascode M4 and its switch between OUT and VSS. The headroom testbench holds the whole macro at code 255 with OUT at 0.55 V and 0.9 V and prints V_DS - V_DSAT of M2 and M4 for the MSB cell and for one reference cell from the operating point. It reads inner nets of the array, which the extracted layout names by position, so you run it on the schematic:

```
signoff sim signoff/meanta.toml headroom --schematic --corner ss_cold
```

The two lower segments of M2 always run in triode, because they are the source end of one long channel (V_DS - V_DSAT is -148 mV for M2A and -105 mV for M2B at ss_cold). The stack saturates at its drain end, so the margin printed for M2 is that of the top segment M2C. It lies 2 to 9 mV below V(src) against the bottom segment's V_DSAT, the figure that the compliance testbench printed before (96.9 mV against 103.9 mV at ss_cold).

## Margins

The figures below are in mV at OUT = 0.55 V, from the headroom testbench on the schematic in the run of `make crossings` that is recorded in Meanta at the corner crossings. The passives do not enter the operating point, so ss_cold_low_rc reads as ss_cold and ff_hot_high_rc as ff_hot.

| Corner | Process, VDD, temperature | M2, MSB cell | M4, MSB cell | vcas (V) |
|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C | 126.4 | 101.5 | 1.034 |
| ss_cold | ss, 1.62 V, -20 C | 96.9 | 153.0 | 1.030 |
| ff_hot | ff, 1.98 V, 85 C | 159.1 | 36.5 | 1.043 |
| ss_hot | ss, 1.62 V, 85 C | 124.9 | 37.2 | 1.086 |
| ff_hot_1v62 | ff, 1.62 V, 85 C | 159.0 | 36.6 | 1.043 |
| ff_cold | ff, 1.98 V, -20 C | 123.4 | 156.9 | 0.990 |

M4 is the weaker device when hot. It keeps 36.5 to 37.2 mV at every corner at 85 C, whatever the process and supply, while M2 keeps 96.9 mV or more everywhere. No margin goes below zero, and the compliance row holds at every crossing with 0.014% or less.

## Moving the balance

The cascode gate can be lowered to give M4 more of the stack. Two ways were simulated on copies of the cell netlists with the headroom testbench on the schematic, and neither is applied:

| Variant | Least M2 margin | Least M4 margin |
|---|---|---|
| As designed (M5 W 3.04 um, fed 1.5 I_t) | 96.9 mV (ss_cold) | 36.5 mV (ff_hot) |
| M5 W 3.30 um, 1/4.07 of the reference's W/L | 80.0 mV (ss_cold) | 57.5 mV (ff_hot) |
| M5 W 3.04 um, fed 1.25 I_t | 64.7 mV (ss_cold) | 79.1 mV (ff_hot) |

The wider M5 keeps the bias diode below a quarter of the reference's W/L and changes only the cascode bias cell. It lowers vcas by 19 to 27 mV and leaves compliance where it was (0.0069% at ss_cold and 0.0136% at ff_hot, compliance testbench on the schematic). A feed of 1.25 I_t would be five fold units against the reference's four, which changes the trim mirror's fold. It was simulated as a non-integer multiplier, so it shows the trend only.
