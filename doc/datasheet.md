# Meanta datasheet

Meanta is an 8-bit current-sinking DAC hard macro on SKY130. It is placed at the transimpedance-amplifier input of a wearable PPG front end, where it sinks the ambient-light part of the photodiode current, so its current noise and full-scale error add directly to the optical signal. Full scale is 8.00 uA at code 255 (1 LSB = 31.4 nA), set by the 1.00 uA reference that you source into IREF and by a 5-bit production trim. Every device is nfet_01v8, pfet_01v8, res_xhigh_po or cap_mim_m3_1 from the kit.

## Block diagram

```
  VDD (also the dump node)
   |
IREF -> mirror_trim --I_t--> reference (32 cells) --GREF--> gate_filter --GLINE--> dac_array --> OUT
        ^          \                                        (R, C)                 ^    ^
   TRIM[4:0]        \--1.5 I_t--> bias_cascode --VCAS--------------------------------+    |
                                                                                          |
CODE[7:0] --> switch_driver (x8) --D, DB-------------------------------------------------+
```

| Block | Content |
|---|---|
| mirror_trim | NMOS input diode of 66 units and copies of 54 units plus binary branches of 1 to 16 units, so I_t = IREF (54 + k) / 66 at trim code k. A cleared bit steers its branch to VDD. A cascoded PMOS mirror (W 64 um, L 16 um) folds I_t into the reference and 1.5 I_t into the bias diode. |
| reference | 32 unit cells placed inside the array. Their common gate is GREF. |
| gate_filter | 180 MOhm of res_xhigh_po and 70 pF of MIM between GREF and GLINE, which sets the output noise at 1 kHz. A switch across the resistor, closed while FAST is high, bypasses it for fast settling. |
| bias_cascode | High-swing bias diode M5, 1/4.07 of the reference's W/L, just below a quarter, and fed 1.5 I_t. It sets the cascode gate VCAS. |
| dac_array | 255 unit cells in binary groups, common-centroid with a ring of dummies. Each cell is a source M2 (three W 0.42 um, L 18.3 um segments), a cascode M4 and an NMOS pair that steers 31.4 nA to OUT or to VDD. |
| switch_driver | One per bit. It drives D and DB with skewed last stages, so that one switch of a pair always conducts. |

The macro contains no logic. CODE and TRIM drive the transistor-level switch drivers and trim steering gates directly, so no logic fault or reset test applies. It also contains no feedback amplifier and no self-biased block, because every bias derives from IREF. No stability or start-up row therefore applies. The power-up transient below starts from zero with VDD and IREF ramping together, and every node ends at its DC value.

## Pins

Every pin is a metal4 rectangle on an edge of the macro, the analog pins on the right edge and the digital pins on the left. Positions are in um from the macro's lower-left corner, read from the LEF that `make layout` writes, and the LEF gives each pin's exact rectangle and antenna areas.

| Pin | Edge, position | Direction | Description |
|---|---|---|---|
| VDD | right, y 339.8 to 341.8 | supply | 1.62 to 1.98 V. It also takes the dumped current of every cleared bit. |
| VSS | right, y 426.8 to 429.8 | ground | |
| IREF | right, y 120.2 to 120.8 | analog input | Reference current, 1.00 uA nominal, sourced into the pin by the host. The pin sits near 0.93 V. |
| OUT | right, y 431.2 to 432.8 | analog output | Sinks the DAC current. Compliance 0.55 to 1.4 V. |
| CODE[7:0] | left, y 420.2 (CODE7) down to 323.4 (CODE0) | input | DAC code, CODE[7] is the MSB. Static CMOS levels between VSS and VDD. |
| FAST | left, y 129.6 to 130.1 | input | High bypasses the gate-line filter, so the macro settles in well under a millisecond after power-up and after a trim write. Static CMOS levels. You must hold FAST low whenever OUT is measured or used. |
| TRIM[4:0] | left, y 15.6 (TRIM4) down to 12.0 (TRIM0) | input | Full-scale trim code, TRIM[4] is the MSB. Static CMOS levels. The macro holds no trim storage, so you must drive these pins from your own register or fuses. |

The macro is 541.02 by 432.81 um (the bounding box of its GDS in the CI sign-off run of `signoff/meanta_macro.toml`, and its LEF's SIZE). Its LEF obstructs metal1 to metal5 over the whole macro outside the pins, and a VSS plate on metal5 covers the gate filter's MIM and the gate line's route between the filter and the array, so you may route over the macro only above metal5. The LEF gives each input pin's gate area (ANTENNAGATEAREA), so that your router can hold the antenna ratio of the wire that it adds. Inside the macro the kit's antenna diodes sit on the TRIM tracks and on the array's switch lines of bits 0 to 4, where Magic's antenna check of the top cell asked for them.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| IREF, absorbed by the trim | 0.80 | 1.00 | 1.20 | uA |
| OUT voltage | 0.55 | 0.90 | 1.40 | V |

Every figure below was taken with OUT loaded by the amplifier's input, modelled as 0.9 V through 10 kOhm with 20 pF across, or with OUT held at 0.9 V where a row says so. The corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The trim code is searched at 27 C and 1.8 V for the corner's process and then held.

## Electrical characteristics

Every figure in this table comes from `signoff run signoff/meanta.toml` in one `.ci/run` on a clean clone (CI configuration), which ended SIGNOFF PASS and left its values in `build/signoff/meanta/spec/values.csv`. The rows marked with a leaf's name belong to that leaf's own configuration, `signoff run signoff/LEAF.toml`, in the same CI run, and the rows marked meanta_macro to the flat macro's, `signoff run signoff/meanta_macro.toml`. Each of those ended SIGNOFF PASS with zero DRC errors and an LVS match. Min and Max are the least and greatest figure over tt, ss_cold and ff_hot, and Typ is the figure at tt. In the rows over 30 fixed-seed mismatch samples at tt, Min and Max are the least and greatest sample and Typ is their mean. A dash marks a corner that the row does not run. The limits are those of the specification (Binding rows, Stretch rows, and the trim range of the input mirror). The rows at IREF 0.80 and 1.20 uA, the trim reach, the charge onto GLINE, the offset of GLINE and the fast-settle rows are the project's own rows.

The Netlist column gives what each testbench simulated. Extracted leaves means the drawn array, gate filter, cascode bias and switch drivers extracted from their layouts with their wiring capacitance, and the trim mirror as its xschem schematic. Schematics means every leaf on its schematic, the array with its estimated wire loads. Schematic trim mirror means the trim mirror alone, and drawn trim mirror the same testbench on the mirror extracted. Flat macro means the whole macro, the drawn trim mirror included, extracted flat from its one top cell with its wiring capacitance. Model means the Verilog-A model (`model/meanta.va`) fed with block runs of the trim mirror (schematic) and the array (extracted) at the same corner or sample (model testbench, `benches/model.py`), at IREF 0.80 uA so that trim changes the unit current by a quarter. Note that the sign-off tool writes `schematic` as the netlist of every row of the macro's values.csv and prints "met on the schematic". That label is a known fault of the tool (listed in `signoff/pending`), and the column below gives the real netlist.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| Full scale after trim | code 255, OUT at 0.9 V, IREF 1.00 uA | 7.962 | 7.969 | 7.974 | uA | 7.88 to 8.12 | extracted leaves | meanta |
| Full scale after trim | as above, IREF 0.80 uA | 8.009 | 8.018 | 8.024 | uA | 7.88 to 8.12 | extracted leaves | meanta |
| Full scale after trim | as above, IREF 1.20 uA | 7.961 | 7.969 | 7.973 | uA | 7.88 to 8.12 | extracted leaves | meanta |
| Full scale after trim | code 255, OUT at 0.9 V, IREF 1.00 uA | 7.962 | 7.969 | 7.974 | uA | 7.88 to 8.12 | flat macro | meanta_macro |
| Code error, transient | codes 0, 1, 2, 4 ... 64, 127, 128, 255 stepped, worst against code x I(255) / 255 | 0.017 | 0.020 | 0.021 | LSB | at most 1 | extracted leaves | meanta |
| Code error, DC | codes 0, 1, 2, 4 ... 128 as operating points, OUT at 0.9 V, against code x I(255) / 255 | 0.0073 | 0.0073 | 0.0097 | LSB | at most 1 | extracted leaves | meanta |
| Endpoint INL, untrimmed | all codes, IREF 0.80 uA, trim code 12, 30 samples at tt | 0.074 | 0.143 | 0.256 | LSB | at most 1 | model | meanta |
| Endpoint INL, trimmed | all codes, IREF 0.80 uA, searched trim code (28 in 5 samples, 29 in 25), 30 samples at tt | 0.068 | 0.131 | 0.237 | LSB | at most 1 | model | meanta |
| Endpoint INL, nominal | as above, nominal devices at tt | – | 0.00015 | – | LSB | at most 1 | model | meanta |
| DNL, every code (stretch) | trimmed, 30 samples at tt | 0.078 | 0.176 | 0.311 | LSB | at most 0.5 | model | meanta |
| Major-carry DNL | codes 127 to 128, 30 samples at tt | 0.020 | 0.158 | 0.396 | LSB | at most 0.8 | schematics | meanta |
| Model against transistors | full scale at the searched trim code, IREF 0.80 uA | 0.0005 | 0.0005 | 0.0093 | % | at most 1 | model and extracted leaves | meanta |
| Output noise at 1 kHz | code 255, OUT at 0.9 V, FAST low | 1.76 | 1.89 | 2.08 | pA/rtHz | at most 4 | extracted leaves | meanta |
| Output noise at 1 kHz | as above | 1.79 | 1.94 | 2.15 | pA/rtHz | at most 4 | schematics | meanta |
| Output noise at 1 kHz | as above, the filter drawn, the other leaves on their schematics | 1.78 | 1.92 | 2.11 | pA/rtHz | at most 4 | drawn gate filter | gate_filter |
| Output noise at 10 Hz (stretch) | as above | 68.0 | 79.7 | 86.8 | pA/rtHz | at most 15 | extracted leaves | meanta |
| Compliance | code 255, OUT 0.55 to 1.4 V, change in % of the value at 0.9 V | 0.0069 | 0.0101 | 0.0136 | % | at most 0.5 | extracted leaves | meanta |
| Compliance, array alone | as above, the drawn array with its cascode bias | 0.0069 | 0.0101 | 0.0136 | % | at most 0.5 | drawn array | dac_array |
| Compliance, bias drawn | as above, the array on its schematic | 0.0069 | 0.0101 | 0.0136 | % | at most 0.5 | drawn cascode bias | bias_cascode |
| Settling | code 0 to 255 into the amplifier's load, to 0.5 LSB | 1.39 | 1.44 | 1.56 | us | at most 3 | extracted leaves | meanta |
| Settling, drivers drawn | as above, the other leaves on their schematics | 1.29 | 1.32 | 1.33 | us | at most 3 | drawn switch drivers | switch_driver |
| Supply current, code 0 | dump path included, tt only | – | 13.0 | – | uA | at most 24 | extracted leaves | meanta |
| Supply current, code 255 | tt only | – | 5.0 | – | uA | at most 24 | extracted leaves | meanta |
| Trim span below the middle code | code 255 | 22.29 | 22.30 | 22.30 | % | at least 22 | extracted leaves | meanta |
| Trim span above the middle code | code 255 | 22.27 | 22.29 | 22.30 | % | at least 22 | extracted leaves | meanta |
| Largest trim step | code 255, in % of the middle | 1.438 | 1.438 | 1.439 | % | at most 1.5 | extracted leaves | meanta |
| Largest trim step | trim mirror alone | 1.438 | 1.439 | 1.439 | % | at most 1.5 | drawn trim mirror | mirror_trim |
| Largest trim step | trim mirror alone, 30 samples at tt | 1.440 | 1.452 | 1.486 | % | at most 1.5 | schematic trim mirror | meanta |
| Trim span below the middle code | trim mirror alone, 30 samples at tt | 22.27 | 22.30 | 22.33 | % | at least 22 | schematic trim mirror | meanta |
| Trim span above the middle code | trim mirror alone, 30 samples at tt | 22.25 | 22.29 | 22.35 | % | at least 22 | schematic trim mirror | meanta |
| Trim reach up | I_t past 1.0039 uA at IREF 0.80 uA, trim code 31, 30 samples at tt | 1.92 | 2.61 | 3.26 | % | at least 1 | schematic trim mirror | meanta |
| Trim reach down | I_t below 1.0039 uA at IREF 1.20 uA, trim code 0, 30 samples at tt | 1.60 | 2.22 | 2.85 | % | at least 1 | schematic trim mirror | meanta |
| Charge onto GLINE | code 0 to 255 step, the array's capacitors | 1.96 | 2.04 | 2.14 | fC | at most 4 | extracted leaves | meanta |
| Charge onto GLINE | code 0 to 255 step, every capacitor of the macro, with FAST's own edge | 1.96 | 2.04 | 2.15 | fC | at most 4 | flat macro | meanta_macro |
| GLINE - GREF | operating point, FAST low, codes 255 and 0 | 0.0061 | 0.0091 | 0.0091 | uV | at most 20 | extracted leaves | meanta |
| GLINE - GREF | as above | 0.0010 | 0.0010 | 0.0033 | uV | at most 20 | flat macro | meanta_macro |
| Wiring on OUT | every extracted capacitor on OUT, array and top level | 1.51 | 1.51 | 1.51 | pF | at most 2 | flat macro | meanta_macro |
| Power-up to 0.5 LSB | VDD and IREF from zero, FAST high | 0.273 | 0.288 | 0.336 | ms | at most 1 | extracted leaves | meanta |
| Step when FAST falls | 1 ms after power-up | 0.0044 | 0.0065 | 0.0087 | LSB | at most 0.05 | extracted leaves | meanta |
| Step when FAST falls | 0.3 ms after a trim write from code 12 to 28 | 0.0039 | 0.0057 | 0.0075 | LSB | at most 0.05 | extracted leaves | meanta |

The full-scale search ended on trim code 12 at IREF 1.00 uA, 29 at 0.80 uA and 1 at 1.20 uA, at every corner, and on code 12 at every corner on the flat macro. On the flat macro the full scale after trim is 7.969, 7.962 and 7.974 uA at tt, ss_cold and ff_hot, within 0.004% of the macro's figures with the mirror on its schematic. In the flat extraction OUT carries 1.51 pF of wiring, the array's and the top level's together, and GLINE couples 575 fF to nets other than VSS, 25.5 fF of it to nets that move between codes 0 and 255 (24.5 fF to OUT, which moves 80 mV through the amplifier's 10 kOhm) and none to FAST. Only the flat macro's rows simulate the drawn trim mirror in the whole macro. Every other row of the macro simulates the mirror on its schematic, and the drawn mirror is simulated alone in its own configuration (largest trim step, drawn trim mirror). The model testbench found trim code 29 at every corner and gave 8.0175, 8.0094 and 8.0238 uA of full scale at tt, ss_cold and ff_hot, against 8.0175, 8.0086 and 8.0242 uA from the whole macro at the same code. Every binding row is met. Of the stretch rows of the specification (Stretch rows), the DNL over every code is met, and the noise at 10 Hz is not.

## Fast settle

Hold FAST high from power-up until the reference chain has settled, and again while you write a new trim code. With FAST high a switch across the filter resistor lets GLINE follow GREF in about 10 us, so the settling is set by the reference chain itself. Lower FAST 1 ms after power-up and 0.3 ms after each trim write, and wait 0.1 ms before you measure.

| Corner | Power-up to 0.5 LSB, FAST high | Step when FAST falls at 1 ms | Trim write of 16 codes to 0.5 LSB, FAST high | Step when FAST falls 0.3 ms after the write |
|---|---|---|---|---|
| tt | 0.288 ms | 0.0065 LSB | 0.046 ms | 0.0057 LSB |
| ss_cold | 0.336 ms | 0.0044 LSB | 0.096 ms | 0.0039 LSB |
| ff_hot | 0.273 ms | 0.0087 LSB | 0.050 ms | 0.0075 LSB |

Every figure comes from the fast_power_up testbench in the CI sign-off run (Electrical characteristics), with the array, filter, bias and drivers extracted and the trim mirror on its schematic. The testbench ramps VDD and IREF from zero in 10 us at trim code 12 and code 255, lowers FAST at 1 ms, raises it again and writes trim code 28 over code 12. The project holds the power-up time to 1 ms and both steps to 0.05 LSB at every corner.

You must not measure OUT while FAST is high. The filter is then bypassed, and the output noise rises to the reference chain's unfiltered level: 7.36 pA/rtHz at 1 kHz at tt, against 1.85 pA/rtHz with FAST low (noise testbench, `signoff sim signoff/meanta.toml noise --corner tt --at fast_high=1`, extracted leaves, run before the testbench added the filter bars' perimeter capacitance, which raises the figure with FAST low to 1.89 pA/rtHz). Release FAST only after the reference chain has settled. If FAST falls while GREF is still moving, GLINE is left behind and recovers only with the gate line's time constant below, which at ss_cold left the output 1 LSB low after a release at 0.5 ms.

| | Without FAST | With FAST |
|---|---|---|
| Power-up to 0.5 LSB, ss_cold | 221.4 ms (power_up testbench, run before the filter was drawn) | 0.336 ms |
| Waits of the production trim, eight readings (the sum of the procedure's waits, no simulation) | 1.54 s | 4.3 ms |

## Power-up and trim writes without FAST

The array's gates hang on GLINE, which the gate-line filter charges, so every change of the reference reaches OUT with the gate line's time constant. This holds for power-up and for every trim write. The settle time is counted until the output current stays within 0.5 LSB of its final DC value.

| Corner | Time constant of GLINE | Settle after power-up | Settle after trim write 0 to 16 | Settle after trim write 31 to 0 |
|---|---|---|---|---|
| tt | 19.3 ms | 154.3 ms (transient) | 93.2 ms (estimate) | 106.7 ms (transient) |
| ss_cold | 27.4 ms | 221.4 ms (transient) | 132.2 ms (estimate) | 151.5 ms (transient) |
| ff_hot | 13.1 ms | 105.0 ms (estimate) | 63.3 ms (estimate) | 74.4 ms (estimate) |
| ss, 27 C, 1.8 V (trim conditions) | 24.1 ms | 195.9 ms (estimate) | 116.2 ms (estimate) | 136.8 ms (estimate) |

Every figure in this table comes from the whole macro at code 255 with the drawn array extracted with its wiring capacitance and the other blocks as schematics (extracted array). The runs used `build/gateline.toml`, which `make gate-line` and `make power-up` write. It includes `signoff/meanta.toml` and adds the gate_line and power_up testbenches.

| Figure | Testbench | Run |
|---|---|---|
| Time constant and every estimate | gate_line | `signoff sim build/gateline.toml gate_line --corner CORNER --samples 0 --out build/signoff/gateline-CORNER -j 2` for tt, ss_cold and ff_hot, and at ss_cold with `--at temp=27 --at vdd=1.8 --out build/signoff/gateline-ss-27c` for the trim conditions |
| Transient, ss_cold | power_up | `signoff sim build/gateline.toml power_up --corner ss_cold --samples 0 --out build/signoff/gateline-power-up -j 2` |
| Transient, tt | power_up | the same at tt with `--out build/signoff/gateline-power-up-tt` |

The time constant uses the filter resistance with the kit's temperature coefficient applied, because the kit's combined models drop it. The transient times are scaled by the same correction (1.1234 at ss_cold, 0.9951 at tt). An estimate is tau ln(A / 0.5), with A the tail's amplitude in LSB, and it lies within 3% above the transient where both exist. In the power-up transient VDD and IREF ramp from zero in 10 us, and at its end the current lies within 0.0003 LSB of its DC value at ss_cold and GLINE within 0.05 uV of GREF, so no node sticks.

The first write of the trim search (code 0 to 16, about 58 LSB) is its largest. Every later write changes the code by 8 or less. The production trim procedure (`meanta/trim.py`) therefore waits as follows:

| Wait | Value | Longest settle, ss_cold | Margin |
|---|---|---|---|
| after power-up | 260 ms | 221.4 ms (transient), 225.7 ms (estimate) | 34 ms (1.2 tau) against the estimate |
| after every trim write | 160 ms | 132.2 ms (estimate, write 0 to 16) | 28 ms (1.0 tau) |

The write wait also covers a full-range write (151.5 ms at ss_cold), which the search never makes. If your own procedure writes the trim code in another order, you must wait at least as long after each write.

## Production trim

The trim mirror sets I_t = IREF (54 + k) / 66, so one trim step moves full scale by IREF x 0.1207 uA. The step therefore depends on the reference that you supply.

| IREF | Trim code near 8.00 uA | Step at 8.00 uA | Step in % of full scale | Largest residual after trim |
|---|---|---|---|---|
| 0.80 uA | 29 | 96.6 nA | 1.21% | 48 nA (0.60%) |
| 1.00 uA | 12 | 120.7 nA | 1.51% | 60 nA (0.75%) |
| 1.20 uA | 1 | 144.9 nA | 1.81% | 72 nA (0.91%) |

The residual is half a step, because the procedure keeps the nearer of the two codes that bracket 8.00 uA. These figures follow from the trim law and carry no corner. Note that the trim step row measures the step against the full scale at the middle trim code, where it is 1.44% (Electrical characteristics), while this table measures it against 8.00 uA.

The trim mirror alone was simulated on its schematic over 300 fixed-seed mismatch samples at tt, with `signoff sim signoff/meanta.toml trim_block --corner tt --samples 300 --out build/signoff/trim-yield -j 2`. Every sample meets every trim row, which bounds the trim mirror's yield loss below 1% at 95% confidence. The reach rows give how far I_t can be moved past the value for 8.00 uA full scale (1.0039 uA) at the ends of the reference range.

| Row | Limit | Samples that meet it | Worst of 300 |
|---|---|---|---|
| Largest step between adjacent trim codes | at most 1.5% | 300 of 300 | 1.486% |
| Span below the middle code | at least 22% | 300 of 300 | 22.26% |
| Span above the middle code | at least 22% | 300 of 300 | 22.24% |
| Reach up, IREF 0.80 uA at trim code 31 | at least 1% | 300 of 300 | 1.721% |
| Reach down, IREF 1.20 uA at trim code 0 | at least 1% | 300 of 300 | 1.463% |

## Noise at 10 Hz

The 10 Hz row is a stretch row of the specification (Stretch rows), at most 15 pA/rtHz, and the macro does not meet it. The sign-off run gives 68.0 to 86.8 pA/rtHz over the corners with the leaves extracted (Electrical characteristics), 84.0 pA/rtHz of the 86.8 at ff_hot from the filter resistors. The gate-line filter's pole lies at 8.2 Hz at tt and 12 Hz at ff_hot, so it does not attenuate at 10 Hz, and the filter resistor's own 4kT/R dominates there.

| Block at tt, extracted array | 10 Hz (pA/rtHz) | Share of the power |
|---|---|---|
| Gate filter, resistor body | 79.4 | 94.4% |
| Trim mirror (13.5 of it from the PMOS fold) | 14 | 2.9% |
| Current array (active sources 6.89, reference cells 11.5) | 13.4 | 2.7% |
| Bias cascode | 0.396 | < 0.1% |
| Switch drivers and the rest | < 0.01 | < 0.1% |
| Total | 81.8 | 100% |

| Corner | Array | 10 Hz total (pA/rtHz) | Filter resistor alone (pA/rtHz) |
|---|---|---|---|
| tt | extracted | 81.8 | 79.4 |
| tt | schematic | 83.6 | 81.3 |
| ff_hot | extracted | 88.2 | 85.4 |
| ff_hot | schematic | 89.7 | 86.9 |

The two tables above come from the noise_split testbench, run before the filter, bias and drivers were drawn and with the filter resistor's term taken across the whole chain, `signoff sim build/noisesplit.toml noise_split --corner tt,ff_hot --samples 0 --out build/signoff/noisesplit-record -j 2` (`make noise-split` writes that configuration and runs it), at trim code 12 with OUT held at 0.9 V. It sums every device's .noise generators into its block and adds the filter resistor's 4kT/R through its transfer to OUT, because the kit's res_xhigh_po body is silent in .noise.

To meet 15 pA/rtHz, the filter's pole must move down. With R unchanged the gate line's capacitance must grow 7.9 times at tt (from about 108 pF to 850 pF, about 0.37 mm² more cap_mim_m3_1 at 2 fF/um²) and 10.1 times at ff_hot (to about 997 pF), so a filter that meets the row at every corner needs at least 0.45 mm² more MIM, about twice the macro's estimated area. Raising R instead would take 60 times the resistance, because the resistor's term above the pole falls only as 1/sqrt(R). Either way the gate line's time constant grows by the same factor, and so must the production trim's waits. Larger devices alone cannot meet the row, because the resistor gives 94% of the power.

## Area

The macro is placed as one top cell, 541.02 by 432.81 um, 234,162 um² (0.2342 mm², aspect ratio 1.25) within the budget of 0.25 mm² and an aspect ratio of 2 (`meanta.area_um2` in `signoff run signoff/meanta_macro.toml`, CI run above). Each leaf's area below is the bounding box, implants included, of the GDS that Magic writes, as the leaf's own configuration reports it (`CELL.area_um2` in `signoff run signoff/CELL.toml`, same CI run). The part lines come from each layout script's printout in `make layout`.

| Leaf | Area | Parts | Budget |
|---|---|---|---|
| dac_array | 57,648 um² | 406.4 by 141.85 um, 13.3 pF of extracted wiring | about 0.06 mm² |
| mirror_trim | 66,824 um² | 540.0 by 123.6 um: 167 unit strips and 4 dummies of 21 segments, the PMOS fold, steering pairs and inverters | 0.10 mm² |
| gate_filter | 62,662 um² | 147.4 by 425.0 um: 60 res_xhigh_po bars of 407 um in a 0.0209 mm² ring; 39 cap_mim_m3_1 units of 30 by 30 um (0.0351 mm² of capacitor) on a bottom plate of 93.5 by 400.5 um, 0.0374 mm²; the FAST switch and its inverters | 0.025 mm² of resistor, 0.037 mm² of MIM |
| bias_cascode | 1,437 um² | 31.9 by 45.1 um, M5's three segments with its 30 by 30 um MIM above them over field | 0.002 mm² |
| switch_driver | 60 um² each, 480 um² for eight | 9.8 by 6.0 um | 0.002 mm² each |
| Sum of the leaves | 189,051 um², about 0.19 mm² | | |
| Top cell | 234,162 um² | the leaves, the wiring between them, the supply straps, 23 antenna diodes, the pins and the metal5 VSS plate over the MIM | 0.25 mm² |

The MIM of the gate filter holds 0.0351 mm² of capacitor, within its budget, but its bottom plate, which takes the generator's spacing between the 39 units, spans 0.0374 mm², 1% over the 0.037 mm² budget. That figure is open in `signoff/pending`. No MIM lies over the trim mirror or the array, because the kit's rule capm.10 forbids a capm edge across their diffusion, poly and first metals.

## Plots

Each plot is drawn by a script under `doc/`, which names the run that it read in the PNG's Comment text chunk. `make plots` writes `build/plots.toml`, which includes `signoff/meanta.toml` and adds two plot-only decks (compliance_curve, step_wave), and makes every plot but the linearity and the layout. The plots were made before the noise testbench added the filter bars' perimeter capacitance and were not made again, so `noise.png` shows 1.83 pA/rtHz at 1 kHz at tt where the CI sign-off run now gives 1.89. Its other tt figures equal that run's (0.0101% compliance, 1.44 us settling), and `linearity.png` reads a sign-off run's folder. `macro.png` is drawn from the GDS that `make layout` writes.

| Plot | Shows | Script | Run | Netlist |
|---|---|---|---|---|
| `full_scale.png` | Full scale at code 255 against trim code, IREF 0.80, 1.00 and 1.20 uA, tt | `plot_full_scale.py` | `signoff sim build/plots.toml trim --corner tt --at iref=0.8u,1u,1.2u --out build/signoff/plots-full_scale -j 2` | extracted leaves |
| `linearity.png` | Trimmed INL and DNL of every code over the 30 mismatch samples at tt | `plot_linearity.py` | `signoff run signoff/meanta.toml -j 6` in `make test` (the CI sign-off run above), with `LINEARITY_RUN_DIR` set to its folder | model |
| `noise.png` | Output noise spectrum at code 255, tt | `plot_noise.py` | `signoff sim build/plots.toml noise --corner tt --out build/signoff/plots-noise -j 2` | extracted leaves and schematics |
| `compliance.png` | Code-255 current against OUT from 0 to 1.8 V, tt | `plot_compliance.py` | `signoff sim build/plots.toml compliance_curve --corner tt --out build/signoff/plots-compliance -j 2` | extracted leaves |
| `step.png` | Code 0 to 255 step into the amplifier's load and its error against the 0.5 LSB band, tt | `plot_step.py` | `signoff sim build/plots.toml step_wave --corner tt --out build/signoff/plots-step -j 2` | extracted leaves |
| `layout.png` | The drawn current array | `plot_layout.py` | `make layout-plot`, from `build/layout/dac_array.gds` | layout |
| `leaves.png` | The drawn trim mirror, gate filter, cascode bias and switch driver at one scale | `plot_layout.py` | `make layout-plot`, from each leaf's GDS under `build/layout/` | layout |
| `macro.png` | The whole macro, with its MIM and its metal5 plate | `plot_layout.py` | `make layout-plot`, from `build/layout/meanta/meanta.gds` | layout |

![Full scale against trim code](full_scale.png)

![INL and DNL over the mismatch samples](linearity.png)

![Output noise at code 255](noise.png)

![Output current against OUT voltage](compliance.png)

![Code 0 to 255 step](step.png)

![Drawn current array](layout.png)

![Drawn leaves at one scale: trim mirror, gate filter, cascode bias, switch driver](leaves.png)

![Drawn macro](macro.png)
