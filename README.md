# Meanta

Meanta is an 8-bit current-sinking DAC hard macro on SKY130. It cancels ambient light at the transimpedance-amplifier input of a wearable PPG front end, so its current noise and full-scale error land directly in the optical signal. Full scale is 8.00 uA at code 255 (1 LSB = 31.4 nA), set by a 1.00 uA reference from the host and a 5-bit production trim. The macro runs from 1.62 to 1.98 V over -20 to 85 C, and every device is nfet_01v8 or pfet_01v8 with res_xhigh_po and cap_mim_m3_1 from the kit.

## Hard macro

The macro is one top cell, `meanta`, 541.02 by 432.81 um (0.2342 mm², aspect ratio 1.25, the bounding box of its GDS in the CI sign-off run of `signoff/meanta_macro.toml`). The trim mirror lies along the bottom edge. The gate filter is turned on its side above it, so that the bar joining its MIM's top plates ends under the array's GLINE trunk, and the current array sits above the filter with its switch drivers on its left. The cascode bias, the GREF and VCAS risers and the supply straps fill the column on the right. GLINE runs 18.9 um at the top level (the drawing script's printout in `make layout`), shielded by VSS, and a VSS plate on metal5 covers it and the whole MIM, so that no route of yours above the macro can couple onto the gate line. OUT runs 132.9 um on metal5 to its pin. Twenty-three of the kit's antenna diodes (sky130_fd_pr__diode_pw2nd_05v5, 1.5 by 1.5 um) sit beside the drivers and above the trim mirror, on the array's switch-line slots of bits 0 to 4 and on the TRIM tracks, whose long metal reaches small gates with no diffusion before metal3 (note on the antenna ratios of the top cell). The analog pins are on the right edge and the digital pins on the left edge, all on metal4.

![Drawn macro: the trim mirror along the bottom, the gate filter on its side above it, the current array at the top with the drivers on its left](doc/macro.png)

The pin positions are those of the LEF that `make layout` writes.

| Pin | Edge | Position along the edge (um from the bottom) | Direction | Description |
|---|---|---|---|---|
| OUT | right | 431.2 to 432.8 | analog output | sinks the DAC current, compliance 0.55 to 1.4 V |
| VSS | right | 426.8 to 429.8 | ground | |
| VDD | right | 339.8 to 341.8 | supply | 1.62 to 1.98 V, also the dump node |
| IREF | right | 120.2 to 120.8 | analog input | 1.00 uA sourced in by the host, sits near 0.93 V |
| CODE7 to CODE0 | left | 420.2 down to 323.4, one beside each driver | input | DAC code, CODE7 is the MSB, static CMOS levels |
| FAST | left | 129.6 to 130.1 | input | high bypasses the gate-line filter for fast settling after power-up and trim writes, must be low whenever OUT is measured, static CMOS levels |
| TRIM4 to TRIM0 | left | 15.6 down to 12.0 | input | full-scale trim code, TRIM4 is the MSB, static |

`make layout` draws every leaf and then the top cell into `build/layout/meanta/`: `meanta.mag`, `meanta.gds` and the LEF, `meanta.lef`. Magic writes the LEF with `lef write -hide`. Every pin in it is a PIN on metal4 at its edge with its antenna areas, and metal1 to metal5 are obstructed over the whole macro outside the pins, as `tests/test_lef.py` checks on every build. The sign-off GDS and the flat extracted netlist come from `signoff extract signoff/meanta_macro.toml meanta`, which writes `build/extracted/meanta.gds` and `build/extracted/meanta.spice`, and from every `signoff run` of that configuration. In the flat netlist the gate line and its source keep their names, gline and gref.

## Design

```
                  VDD                                                   VDD = dump
                   |                                                      ^
 IREF ---> mirror_trim ---I_t (PMOS fold)--> reference --gref-- gate_filter --gline--> dac_array ---> OUT
 (1 uA in)   NMOS  ^                          (32 cells)         (R, C)                  ^    ^        (TIA, 0.9 V)
             trim  TRIM[4:0]                                                            |    |
                   +---I_b (1.5 I_t)---> bias_cascode ---------vcas---------------------+    |
 CODE[7:0] ----------------------------> switch_driver (x8) ---------d, db-------------------+
```

The 1 uA from the host enters an NMOS input diode of 66 units. Each unit is 21 segments of W 0.42 um, L 18.3 um in series (the leaf `trim_unit`), for about 0.2% matching. The diode's copies, a base branch of 54 units and binary branches of 1, 2, 4, 8 and 16 units, sum to I_t = IREF (54 + k) / 66 for trim code k. Each copy sits behind an identical steering pair, so a cleared bit sends its current to VDD and every branch node stays put. A cascoded PMOS mirror of W 64 um, L 16 um devices folds I_t into the reference, 32 unit cells placed in the array, and sources 1.5 I_t into the bias diode. The fold devices are that large because their mismatch, not the trim units', decides whether a part with a reference 20% off can still be trimmed.

The array cell is a unit source M2 (three W 0.42 um, L 18.3 um segments in series, because the kit's models stop at L 20.2 um), a cascode M4 and an NMOS switch pair that steers 31.4 nA to OUT or to VDD. The cascode gate comes from the high-swing bias diode M5, sized just below a quarter of the W/L of the 32-cell reference and fed 1.5 times its current. M5 is 1/4.07 of the reference's W/L, which shares the stack so that M2 keeps 79.9 mV or more above its saturation voltage and M4 57.4 mV or more at every corner and crossing (headroom testbench on the schematic, `make crossings`), and the cell's output resistance approaches gm ro^2 down to 0.55 V at OUT. A 180 MOhm res_xhigh_po and 70 pF of MIM filter the gate line (corner near 9 Hz by hand calculation), which sets the output noise at 1 kHz. While FAST is high, a minimum nfet_01v8 across the filter resistor lets GLINE follow GREF through the reference's own 1/gm in about 10 us, so the macro settles after power-up and after a trim write in about a millisecond rather than in 13 to 27 ms time constants. The switch sits in an isolated p-well over deep n-well at VDD with its body on GREF, so both of its junctions see V(GLINE) - V(GREF), about 0 V, and no leakage reaches GLINE when it is off. The switch drivers skew their last stages so that the complementary gates cross high and one switch of a pair always conducts.

The macro holds no logic. CODE and TRIM drive the transistor-level switch drivers and steering pairs directly, so no logic fault applies and none is planted. Nor does it hold a feedback amplifier or a self-biased block, because every bias derives from the current into IREF, so no stability or start-up row applies. The power-up transient starts from zero with VDD and IREF ramping together, and every node reaches its DC value (record of power-up and trim settling).

## Behavioural model

`model/meanta.va` is a Verilog-A model of the macro, compiled by OpenVAF in `make`. Its output current is the sum of the bit groups' currents that the code selects, times the array's relative output conductance and a tanh compliance knee, both normalised to 1 at 0.9 V. The model bench (`benches/model.py`) fills it from block runs at one corner and mismatch sample: the trim mirror alone at each of the 32 trim codes, and the array alone fed each code's reference and bias currents, with its bit groups one at a time and its output swept below the knee. It then searches the trim code on the model with the production procedure, evaluates all 256 codes, and simulates the whole macro once at the code found to compare full scale. It runs with IREF at 0.80 uA, so that the untrimmed model (trim code 12, full scale near 6.4 uA) and the trimmed one (near code 29) differ in more than scale, which endpoint INL would cancel.

## Layout

The current array is drawn by `layout/dac_array.tcl`, one Magic script that generates the unit cell's devices with the kit's device generators, places the cells in a grid and draws the grid's tracks. `make layout` writes the .mag cells to `build/layout` and prints each group's centroid offset, and `signoff` writes the GDS and the extracted netlist from them. The figures in the table come from the script's printout and from `signoff run signoff/dac_array.toml` in CI (area, wiring, and the capacitors of its extracted netlist). The array is signed off on its own by `signoff/dac_array.toml` (DRC, LVS, extraction and the compliance row), and the macro's configuration simulates it extracted, with its wiring capacitance.

![Drawn current array](doc/layout.png)

| Item | Drawn |
|---|---|
| Grid | 16 columns by 18 rows of active sites (255 cells, 32 reference cells and one spare), inside a ring of dummy cells, 18 by 20 sites in all |
| Site | 21.2 um wide, 6.8 um tall (9.6 um in the two middle rows, which carry the switch lines of bits 4 to 0) |
| Area | 57,648 um², the bounding box of the GDS that Magic writes (`dac_array.area_um2`) |
| Wiring | 13.3 pF extracted in all (`dac_array.wiring_fF`), 1.5 pF of it on OUT, under the 2 pF that the amplifier's 20 pF allows, and 4.6 pF on GLINE, almost all to VSS |
| Matching | Every group is point-symmetric about the centre, so its centroid lies on it; bit 0 is one cell, placed next to the centre at 0.50 by 0.71 site pitches, and pairs with the spare site |
| Gate line | GLINE runs on metal2 over each row's M2 devices, between VSS tracks, under a VSS plate on metal3 |
| Switch lines | D and DB of each row's bits in slots on metal2, faced row to row, with VSS between them and VCAS |
| Dummies | every terminal of every device on VSS, so LVS drops them |

The wiring that matters most is the coupling onto GLINE, because a charge put there decays only with the gate line's time constant, 13.1 ms at ff_hot to 27.4 ms at ss_cold (gate_line testbench, extracted array). The gline_charge testbench reads every capacitor between GLINE and another net from the extracted netlist, takes the nets' voltages from operating points at codes 0 and 255 with the amplifier's load, and sums the charge. In the sign-off run it is 1.96 to 2.14 fC over the corners (extracted, about 0.05 LSB), almost all of it from OUT, which moves 80 mV through the amplifier's 10 kOhm. D and DB couple equally and cancel.

### Drawn leaves

Each other leaf has a Magic script of its own under `layout/`, which shares a few drawing procedures from `layout/draw.tcl`, and a configuration of kind analog that includes its locked limits and holds one row on that block alone. `make layout` draws them into `build/layout/CELL/`. Each leaf's testbench includes the other blocks on their schematics, with the array's estimated wire loads, because a listed cell without a layout would fail its row.

![Drawn leaves at one scale: trim mirror, gate filter, cascode bias, switch driver](doc/leaves.png)

| Leaf | Drawn | Area | Row on the block alone |
|---|---|---|---|
| mirror_trim | 167 trim units as strips of 21 series gates under 21 shared poly columns, 0.69 um apart, the groups mirrored about the middle strip with two dummy strips at each end (every centroid offset 0.000 um), tap rows inside the stack for latch-up; the PMOS fold pairs common-centroid in the order P5 P1 P2 P5 P2 P1 P5, with the steering pairs and inverters beside them | 66,824 um² | trim step at most 1.5% (trim_block, the mirror alone) |
| gate_filter | twelve 2035 um res_xhigh_po as 60 straight generator bars of 407 um in series (0.021 mm²), 39 MIM units of 30 x 30 um beside them (0.0351 mm² of capacitor on a 0.0374 mm² bottom plate, 1% over the MIM's budget of 0.037 mm², open in `signoff/pending`), the FAST switch in a deep n-well whose p-well is tapped to GREF, and its two inverters | 62,662 um² | output noise at 1 kHz at most 4 pA/rtHz (noise, each extracted bar's 4kT/R through its own transfer) |
| bias_cascode | M5's three W 3.30 um segments stacked, with its 30 x 30 um MIM above them over field, so that no capm edge crosses diffusion, poly, li1 or metal1 (the kit's rule capm.10, note on the MIM over the cascode bias) | 1,437 um² | compliance at most 0.5% (the macro with the array on its schematic) |
| switch_driver | four columns, each a PMOS over its NMOS | 60 um² | settling of the 0-to-255 step within 3 us |

The areas are each configuration's `CELL.area_um2` in the CI sign-off run, the bounding box of the GDS that Magic writes. The drawn leaves add 0.132 mm² to the array's 0.058 mm², so the blocks take about 0.19 mm², and the placed macro 0.234 mm². In the macro's configuration the filter, bias and drivers are simulated extracted with the array. The trim mirror stays on its schematic there, and that item is open in `signoff/pending`. With its strips extracted, each operating point of a macro testbench after a code change takes 6.7 s against 0.75 s, a transient about twice as long, and each run 4.7 GB against 1.9 GB, which would add about 275 CPU-minutes to CI (note on simulating the trim mirror unit by unit). Its schematic gives each branch of N units one chain whose segments take N as their multiplier. `spice/mirror_trim_units.py` types the drawn topology, every unit its own chain, from that netlist for LVS. The whole extracted macro, the drawn mirror included, is simulated in the flat configuration below.

Magic's extraction counts the MIM's metal4 top plates over the metal3 bottom plate as about 3.2 pF of extra capacitance from GLINE to VSS, about 4.5% of the MIM, because the kit's Magic technology orders the MIM layer above metal5. The extracted filter therefore reads its resistor noise slightly low, and the schematic figure, which has no such term, is the higher of the two noise rows.

### Flat sign-off

`signoff/meanta_macro.toml` lists the top cell alone, with its layout, the leaves' folders and the LEF, so DRC, LVS and extraction take the whole macro flat, about 5,300 devices. Its schematic is `spice/meanta.spice` over every leaf's netlist, the trim mirror typed unit by unit as drawn. Its testbenches include the flat extraction in place of the top level (`benches/macro_flat.spice`) and stay on ngspice's default solver, because KLU failed an operating point there (note on the operating points of the flat macro). The full-scale testbench is the same one as in the macro's configuration. It runs one ngspice session a corner, reads each code that the production search visits once, and then sets the circuit up again at the corner's supply and temperature for the code found: five codes and the corner point, 168 to 202 s and 4.7 GB a corner on the flat macro in the CI run. The charge testbench reads every capacitor of the flat extraction between GLINE and another net, so the top-level wiring counts as well as the array's, and adds FAST's own edge, C(GLINE, FAST) times VDD, because FAST is low at both codes. In `make test` it runs on two cores beside the macro's configuration, ahead of the leaves, so that its 4.7 GB runs never meet a third heavy run.

| Row of the flat macro (CI sign-off run, `signoff/meanta_macro.toml`) | Limit | Worst | Where |
|---|---|---|---|
| Full scale after trim, code 255, OUT at 0.9 V (the specification's, locked) | 7.88 to 8.12 uA | 7.962 uA (7.969 at tt, 7.974 at ff_hot) | ss_cold |
| Charge onto GLINE for a 0-to-255 step, with FAST's edge | 4 fC | 2.15 fC (1.96 at ss_cold, 2.04 at tt) | ff_hot |
| GLINE - GREF at the operating point, codes 255 and 0 | 20 uV | 0.0033 uV | ff_hot |
| Wiring on OUT, array and top level | 2 pF | 1.51 pF | every corner |
| Area, width and height | 0.25 mm², 707.1 um | 0.2342 mm², 541.02 by 432.81 um | |
| Aspect ratio (a goal of the configuration) | 2 | 1.25 | |

The full-scale search ends on trim code 12 at every corner, as on the macro's configuration, and the flat full scale agrees with the macro's there to 0.004% (7.97410 against 7.97437 uA at ff_hot, equal to the printed digits at tt and ss_cold), so the drawn mirror and the top-level wiring move it by no more than that. The flat extraction holds no capacitor between GLINE and FAST, so FAST's edge adds nothing. The planted fault of this configuration draws FAST's route beside GLINE's top-level bar without its shield, which still passes DRC and LVS, and puts 19.6 to 23.7 fC onto GLINE over the corners.

## Results

Every figure below comes from `signoff run signoff/meanta.toml` in one `.ci/run` on a clean clone of this design, except where a row names another run. In that configuration the drawn current array, gate filter, cascode bias and switch drivers are simulated as their extracted netlists with wiring capacitance, and the trim mirror as its xschem netlist with junction areas (Netlist column: extracted). The specification takes two rows from the schematics: their benches put every drawn leaf back on its schematic, the array with its estimated wire loads (schematic). Note that signoff labels every row "met on the schematic" and writes `schematic` in its `spec/values.csv`, although each run's cells file holds the extracted leaves; the Netlist column gives what each bench ran. Worst means the worst of the corners tt, ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), or of 30 fixed-seed mismatch samples at tt where a row says so. The model rows come from the behavioural model fed with block runs of the extracted array and the trim mirror's schematic (model). The rows marked flat come from `signoff run signoff/meanta_macro.toml` in the same CI run, on the whole macro extracted flat with the drawn trim mirror, and that configuration's values.csv labels them `layout`.

| Row of the specification | Limit | Worst | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Main function, codes 0, 1, 2, 4 ... 64, 127, 128, 255 | 1 LSB | 0.021 LSB | ff_hot | extracted | codes |
| Main function at DC, codes 0, 1, 2, 4 ... 128 against code 255 (project row) | 1 LSB | 0.0097 LSB | ff_hot | extracted | codes_dc |
| Full scale after trim, code 255, OUT at 0.9 V, IREF 1.00 uA | 7.88 to 8.12 uA | 7.962 uA (trim code 12) | ss_cold | extracted | fullscale |
| Full scale after trim, the whole macro extracted flat (`signoff/meanta_macro.toml`) | 7.88 to 8.12 uA | 7.962 uA (trim code 12) | ss_cold | flat | fullscale |
| Full scale after trim, IREF 0.80 uA (project row) | 7.88 to 8.12 uA | 8.024 uA (trim code 29) | ff_hot | extracted | fullscale |
| Full scale after trim, IREF 1.20 uA (project row) | 7.88 to 8.12 uA | 7.961 uA (trim code 1) | ss_cold | extracted | fullscale |
| Output noise at 1 kHz, code 255 | 4 pA/rtHz | 2.08 pA/rtHz | ff_hot | extracted | noise |
| Output noise at 1 kHz, code 255 | 4 pA/rtHz | 2.15 pA/rtHz | ff_hot | schematic | noise |
| Compliance, OUT 0.55 to 1.4 V | 0.5% | 0.014% | ff_hot | extracted | compliance |
| Major-carry DNL, 30 samples | 0.8 LSB | 0.40 LSB | tt | schematic | carry |
| Settling, 0 to 255, to 0.5 LSB of the DC value | 3 us | 1.56 us | ff_hot | extracted | settle |
| Supply current at code 0, dump included | 24 uA | 13.0 uA | tt | extracted | supply |
| Supply current at code 255 | 24 uA | 5.0 uA | tt | extracted | supply |
| Trim span below and above the middle | 22% | 22.27% | ss_cold | extracted | trim |
| Trim step | 1.5% | 1.439% | ff_hot | extracted | trim |
| Trim step, 30 samples, trim mirror alone (project row) | 1.5% | 1.486% | tt | schematic mirror | trim_block |
| Trim span, 30 samples, trim mirror alone (project row) | 22% | 22.25% | tt | schematic mirror | trim_block |
| Trim reach, IREF 0.80 uA at code 31 and 1.20 uA at code 0, 30 samples (project rows) | 1% beyond 8.00 uA | 1.92% and 1.60% | tt | schematic mirror | trim_block |
| Charge onto GLINE for a 0-to-255 step (project row) | 4 fC | 2.14 fC | ff_hot | extracted | gline_charge |
| Charge onto GLINE, every capacitor of the flat macro and FAST's edge (project row) | 4 fC | 2.15 fC | ff_hot | flat | gline_charge |
| GLINE - GREF at the operating point, FAST low, codes 255 and 0 (project row) | 20 uV | 0.0091 uV | tt | extracted | gline_charge |
| Power-up to 0.5 LSB with FAST high (project row) | 1 ms | 0.336 ms | ss_cold | extracted | fast_power_up |
| Step when FAST falls after power-up, and after a trim write (project rows) | 0.05 LSB | 0.0087 and 0.0075 LSB | ff_hot | extracted | fast_power_up |
| Endpoint INL, untrimmed (trim code 12, IREF 0.80 uA), 30 samples | 1 LSB | 0.256 LSB | tt | model | model |
| Endpoint INL at the searched trim code (28 or 29), 30 samples | 1 LSB | 0.237 LSB | tt | model | model |
| Endpoint INL on the nominal model at tt (project row) | 1 LSB | 0.00015 LSB | tt | model | model |
| Model against transistors, full scale at the searched trim code | 1% | 0.0093% | ss_cold | model, extracted | model |
| Noise at 10 Hz (stretch) | 15 pA/rtHz | 86.8 pA/rtHz, unmet | ff_hot | extracted | noise |
| DNL over all codes at the searched trim code (stretch), 30 samples | 0.5 LSB | 0.311 LSB | tt | model | model |

Each drawn leaf's configuration also ended SIGNOFF PASS in the same CI run, with zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, and its own row: the array's compliance 0.014% at worst (`signoff/dac_array.toml`), the drawn mirror's trim step 1.439% (`signoff/mirror_trim.toml`, the mirror alone, extracted), the output noise at 1 kHz 2.11 pA/rtHz with the filter drawn (`signoff/gate_filter.toml`), the compliance 0.014% with the bias drawn (`signoff/bias_cascode.toml`) and the settling 1.33 us with the drivers drawn (`signoff/switch_driver.toml`), each the worst of the three corners. The flat macro's configuration ended SIGNOFF PASS with its DRC, LVS, LEF check and extraction (Flat sign-off). The macro's configuration ends SIGNOFF PASS. Its three planted faults are caught: CODE2 and CODE3 swapped give 4.0 LSB on main_function_dc, GLINE's trunk drawn beside D7's without its shield puts 22.3 to 27.5 fC onto GLINE, and two bit-6 cells drawn on bit 5's switch lines, with the generator following so that DRC and LVS still pass, give 2.0 LSB on inl_nominal. `make check-capm` found no capm.10 marker in any of the six drawn GDS files, and `make check-antenna` no violation on the top cell.

`.ci/run` on a clean clone, with HOME an empty folder and nothing else running, took 23.5 minutes of wall time and 122 CPU-minutes on 8 cores, and the machine's used memory peaked at 18.6 GB (`free` sampled every 10 s), at the last commit of this design. An earlier clean-clone run of the same testbenches, whose per-run times follow, took 28.5 minutes, 146 CPU-minutes and 17.9 GB, so the totals move by about a fifth with what the streams meet. In that run the macro's configuration took 26 minutes for its rows and 1.6 for its three planted faults on four cores. Beside it on two cores, the flat macro took 12.6 minutes (DRC 102 s, LVS and extraction 97 s, its rows 548 s and its fault 256 s), and then the five leaves took 14.2 minutes one after another, 6.1 of them in the drawn mirror's, whose trim_block testbench sweeps the trim code in 160 to 173 s a corner. In the macro's configuration the codes testbench takes 431 to 449 s a corner, fast_power_up 268 to 297 s, settle 107 to 129 s, supply 114 s, model 51 to 80 s a run, trim 33 to 41 s, compliance 23 to 68 s, noise 22 to 28 s, codes_dc 17 to 22 s, gline_charge 16 to 21 s, fullscale 16 to 26 s a run, carry 12 to 26 s a sample and trim_block 1 to 2 s a sample. On the flat macro fullscale takes 168 to 202 s a corner and gline_charge 82 to 103 s (times from the files of each run in the CI run's folder). The budget of 30 minutes and 150 CPU-minutes is nearly spent. Another clean-clone run of the same testbenches, with the leaves on a stream of their own, took 25.6 minutes and 130 CPU-minutes but peaked at 21.3 GB, which is why the leaves now follow the flat macro.

The model's untrimmed and trimmed INL differ by 0.006 to 0.019 LSB in every sample, because the array's currents are taken at each trim code's own reference current. Its full scale agrees with the whole macro's to 0.0005% at tt, 0.0093% at ss_cold and 0.0039% at ff_hot, in the nominal runs. The mismatch samples do not simulate the whole macro, because its array would draw its mismatch apart from the array-alone run, so the two full scales would come from different arrays, and no row reads such a comparison.

The noise bench adds each filter resistor's 4kT/R through that resistor's own transfer to OUT, which a 1 TOhm probe across it gives in .noise, because the kit's res_xhigh_po body is silent in .noise, and it applies the kit's temperature coefficient, which ngspice drops. It also adds each bar's perimeter capacitance to the substrate, 2.3 to 2.8 pF over the 60 bars, which the kit's combined models leave out and Magic does not extract, and which makes the chain more distributed at 1 kHz, so the bars near GLINE reach OUT more strongly (note on the filter bars' perimeter capacitance). At ff_hot the filter's terms are 1.37 pA/rtHz of the 2.08. The extracted figure is lower than the schematic one because the drawn array adds about 4 pF of wiring to the gate line, where the schematic estimate has 0.4 pF, and Magic counts about 3.2 pF more on the drawn MIM (Drawn leaves).

The 10 Hz noise is a stretch row of the specification, and it is missed: 86.8 pA/rtHz at ff_hot with the leaves extracted, 84.0 pA/rtHz of it from the filter resistors (CI run above). 10 Hz lies close to the filter's pole, 8.2 Hz at tt and 12.1 Hz at ff_hot, so the filter passes most of the resistor's noise there. With R unchanged, meeting the row would take 7.9 times the gate line's capacitance at tt and 10.1 times at ff_hot (about 1.0 nF in place of 98 pF, 0.45 mm² more cap_mim_m3_1), and with C unchanged it would take 60 times the resistance. The gate line's time constant would grow by the same factor; with FAST the trim waits would not (record of the noise split by block, `make noise-split`, run before the leaves were drawn).

The corners were also crossed, outside CI, at ss with 1.62 V and 85 C, ff with 1.62 V and 85 C, ff with 1.98 V and -20 C, and with the passives against the transistors (ss_cold with low R and C, ff_hot with high R and C), with `make crossings` on the macro's configuration: the array, filter, bias and drivers extracted and the trim mirror on its schematic. Every binding row that it runs (trim step and span of the mirror alone, compliance, noise at 1 kHz, settling, supply current and full scale at the three references) holds at every crossing, all 33 runs passed, and the 10 Hz stretch row is missed at each, 88.8 pA/rtHz at worst at ff with -20 C. The array's source M2 keeps 79.9 mV or more above its saturation voltage and the cascode M4 57.4 mV or more at every corner and crossing (headroom testbench, schematic; least at ss_cold and at ff with 85 C). The record of corner crossings has each figure with its command. The fast-settle and gate-line rows are not crossed. The crossings were run before the bias's MIM moved beside M5 and before the noise bench took the bars' perimeter capacitance, and they were not run again, nor on the flat macro.

## Using the project

You need the SKY130 PDK at `$PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout, OpenVAF, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command that this project relies on. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells from their xschem schematics, checks the typed array netlist against its generator, draws the array, the four other leaves and the top cell with its LEF, and runs the main job: the codes testbench at typical with the drawn leaves extracted, which prints `error_lsb` |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/` in three streams: the macro on four cores, the flat macro on two, and the five drawn leaves one after another on one; each run's output is kept in `build/signoff-logs/` and printed when it ends. Then it runs the two layout checks that signoff does not make: the kit's rule capm.10 on every drawn GDS (`make check-capm`) and Magic's antenna check on the top cell (`make check-antenna`) |

`.ci/run` installs what these use, prints the open items in `signoff/pending`, and calls `make test`. The longer runs stay outside CI, and each records its results, failures included, under `doc/`:

| Command | Record | What it runs |
|---|---|---|
| `make crossings` | [crossings](doc/crossings.md) | each block's shortest testbench at the five corner crossings (about 75 minutes) |
| `make trim-yield` | [trim yield](doc/trim-yield.md) | the trim mirror alone over 300 mismatch samples at tt |
| `make noise-split` | [noise split](doc/noise-split.md) | the output noise at 10 Hz split by block, at tt and ff_hot |
| `make gate-line` | [power-up and trim settling](doc/power-up.md) | the gate line's time constant and settle times at each corner (the record is written from its log) |
| `make power-up` | [power-up and trim settling](doc/power-up.md) | the power-up and trim-write transient of the whole macro at ss_cold (about 5 minutes) |
| `make plots` | `doc/*.png` | the datasheet's plots, each from its own run |
| `make layout-plot` | `doc/layout.png`, `doc/leaves.png`, `doc/macro.png` | the pictures of the drawn array, of the four other leaves at one scale and of the whole macro, from the built GDS |

## Production trim

`meanta/trim.py` holds the tester's procedure. It waits 260 ms after power-up and 160 ms after each trial code. The gate line settles with a time constant of 13.1 ms at ff_hot, 19.3 ms at tt and 27.4 ms at ss_cold, and at ss_cold the output current needs 226 ms after power-up and 132 ms after the search's first write to come within 0.5 LSB (`make gate-line`, extracted array, record of power-up and trim settling). It searches the five bits from the MSB, measures the result and its upper neighbour, and keeps the one nearer 8.00 uA. A reading that is missing, not finite or outside 4 to 14 uA fails the part, and so does a search that ends on code 0 or 31 without bracketing the target. The chosen code is re-measured and must lie within 8.00 uA +/-1.1% before it is programmed. A failed part raises `TrimError`, and nothing is programmed for it. The procedure takes the tester's `measure`, `apply`, `program` and `wait` as callbacks.

Give it a fifth callback, `fast`, that drives the FAST pin, and the procedure uses the fast-settle mode. It holds FAST high for 1 ms after power-up and for 0.3 ms after each trial code, lowers FAST and waits 0.1 ms before every reading, so no reading is ever taken with the filter bypassed. At ss_cold the output settles in 0.336 ms after power-up and 0.096 ms after a write of 16 trim codes with FAST high (fast_power_up testbench in the CI sign-off run, extracted leaves), so each hold keeps about three times the slowest settling. The waits of a whole trim, eight readings, add up to 4.3 ms with FAST against 1.54 s without it. A `fast` callback that raises fails the part, and nothing is programmed for it.

The trim resolution depends on the reference. From the trim law, near 8.00 uA one trim step is 8.00 uA / (54 + k), which is 1.20% at IREF 0.80 uA (code 29), 1.52% at 1.00 uA (code 12) and 1.82% at 1.20 uA (code 1). The procedure keeps the nearer of two codes, so the trim itself leaves at most 0.6%, 0.8% and 0.9% of error at those references.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | xschem schematics and symbols of the leaf cells |
| `spice/meanta.spice` | the top level, hand-written SPICE |
| `model/meanta.va` | the behavioural model, Verilog-A |
| `spice/dac_array.spice` | the current array's schematic netlist, typed by `spice/dac_array.py` |
| `layout/` | the Magic scripts that draw the current array, the four other leaves and the top cell, the drawing procedures that they share, and the capm.10 and antenna checks (`capm_check.py`, `antenna.sh` with `antenna.tcl`) |
| `spice/mirror_trim_units.py` | types the drawn trim mirror's LVS netlist, every trim unit its own chain, from the schematic's |
| `benches/` | ngspice testbenches, the harness that they share (`harness.spice`, under `macro.spice` for the hierarchical macro and `macro_flat.spice` for the flat one), and the command benches (`fullscale.py`, `noise.py`, `carry.py`, `gline_charge.py`, `model.py`, and `gate_line.py` and `noise_split.py` outside CI) |
| `meanta/` | the trim procedure, the linearity arithmetic, the measurement code of the command benches and the trim-yield record |
| `crossings/` | the configuration of the corner crossings and the script that writes their record |
| `tests/` | pytest tests, their cases in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the [datasheet](doc/datasheet.md), the design review, the records of the longer runs, the plots and their scripts, and the notes on design failures |
