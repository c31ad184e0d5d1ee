# Cascode headroom of the array

Each array cell stacks the unit source M2 (three W 0.42 um, L 18.3 um segments), the cascode M4 and its switch between OUT and VSS. The headroom testbench holds the whole macro at code 255 with OUT at 0.55 V and 0.9 V and prints V_DS - V_DSAT of M2 and M4 for the MSB cell and for one reference cell from the operating point. It reads inner nets of the array, which the extracted layout names by position, so you run it on the schematic:

```
signoff sim signoff/meanta.toml headroom --schematic --corner ss_cold
```

The two lower segments of M2 always run in triode, because they are the source end of one long channel (V_DS - V_DSAT is -148 mV for M2A and -105 mV for M2B at ss_cold). The stack saturates at its drain end, so the margin printed for M2 is that of the top segment M2C. It lies 2 to 9 mV below V(src) against the bottom segment's V_DSAT, the figure that the compliance testbench printed before (96.9 mV against 103.9 mV at ss_cold).

## Failure

With the bias diode M5 at W 3.04 um (1/4.42 of the 32-cell reference's W/L), M4 kept only 36.5 to 37.2 mV of V_DS - V_DSAT at every corner at 85 C, whatever the process and supply, while M2 kept 96.9 mV or more. No margin went below zero and compliance held, but M4 missed the 50 mV that the design holds for both devices.

## Cause

The high-swing bias splits the stack between M2 and M4 through vcas alone. M5 fed 1.5 I_t set vcas high enough to give M2 a wide margin at ss_cold, where V_DSAT2 is largest, and left M4 thin when hot, where its V_T falls less than vcas needs.

## Fix

M5 is now three W 3.30 um, L 18.3 um segments, 1/4.07 of the reference's W/L, still below a quarter. vcas falls by 19 to 27 mV and the margin moves from M2 to M4. Three variants were compared on the schematic before the change:

| Variant | Least M2 margin | Least M4 margin |
|---|---|---|
| M5 W 3.04 um, fed 1.5 I_t (before) | 96.9 mV (ss_cold) | 36.5 mV (ff_hot) |
| M5 W 3.30 um, fed 1.5 I_t (as built) | 80.0 mV (ss_cold) | 57.5 mV (ff_hot) |
| M5 W 3.04 um, fed 1.25 I_t | 64.7 mV (ss_cold) | 79.1 mV (ff_hot) |

A feed of 1.25 I_t would be five fold units against the reference's four, which changes the trim mirror's fold, so the wider M5 was taken.

## Margins

The figures below are in mV at OUT = 0.55 V, from the headroom testbench on the schematic with M5 at W 3.30 um, one run at each corner (`signoff sim signoff/meanta.toml headroom --schematic --corner CORNER`, and `crossings/meanta.toml` for the crossings). The passives do not enter the operating point, so ss_cold_low_rc reads as ss_cold and ff_hot_high_rc as ff_hot.

| Corner | Process, VDD, temperature | M2, MSB cell | M4, MSB cell | vcas (V) |
|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C | 107.6 | 120.4 | 1.012 |
| ss_cold | ss, 1.62 V, -20 C | 80.0 | 170.1 | 1.010 |
| ff_hot | ff, 1.98 V, 85 C | 138.7 | 57.5 | 1.018 |
| ss_hot | ss, 1.62 V, 85 C | 103.2 | 59.5 | 1.059 |
| ff_hot_1v62 | ff, 1.62 V, 85 C | 138.7 | 57.6 | 1.018 |
| ff_cold | ff, 1.98 V, -20 C | 107.5 | 173.0 | 0.971 |

Both devices keep 50 mV or more at every corner and crossing. The crossings configuration holds both margins to 50 mV as stretch rows.
