# Fast settle and when to release FAST

## Design

While FAST is high, the switch MS in gate_filter connects GLINE to GREF across the resistor chain, so GLINE follows GREF through the reference's own 1/gm (about 94 kOhm with the 32 reference cells) into C_gline (about 108 pF), a time constant near 10 us. Before that can matter, the 1 uA into IREF must charge the gates of the input diode and its copies, about 230 pF, so nothing reaches OUT for roughly the first 0.1 ms after power-up.

The fast_power_up testbench ramps VDD and IREF from zero in 10 us with FAST high, lowers FAST at 1 ms, raises it again at 1.1 ms, writes trim code 28 over code 12 at 1.11 ms and lowers FAST at 1.41 ms. It prints when the code-255 current last enters 0.5 LSB of its DC value and the change of the current when FAST falls.

| Corner | Power-up to 0.5 LSB | Step when FAST falls at 1 ms | Write settled to 0.5 LSB | Step when FAST falls after the write |
|---|---|---|---|---|
| tt | 0.288 ms | 0.0064 LSB | 0.051 ms | 0.0048 LSB |
| ss_cold | 0.334 ms | 0.0044 LSB | 0.104 ms | 0.0040 LSB |
| ff_hot | 0.277 ms | 0.0086 LSB | 0.047 ms | 0.0079 LSB |

These come from `signoff sim signoff/meanta.toml fast_power_up --corner CORNER --samples 0 -j 1`, one run for each corner, with the array, filter, bias and drivers extracted and the trim mirror on its schematic (extracted leaves). GLINE lay within 0.4 uV of GREF just before each release.

## Releasing early

FAST must stay high until the whole reference chain has settled, not only until GLINE has caught up with GREF. If FAST falls while GREF is still moving, GLINE is left where GREF was and then follows it only through the filter, with the gate line's 13 to 27 ms time constant. A trial at ss_cold in the plan of the second release (Meanta architecture, Fast settle) released FAST at 0.5 ms, while the input diode's node was still charging: GLINE drifted 0.3 mV below GREF over the next 0.5 ms, and the output sat 1 LSB low until the gate line caught up. Released at 1.5 ms, the step was 0.004 LSB and nothing followed.

The production trim therefore holds FAST high for 1 ms after power-up, three times the slowest settling above, and for 0.3 ms after each trim write, about three times the slowest write. It then lowers FAST and waits 0.1 ms for the amplifier's load and the switch's charge before each reading.

## Simulating it

With KLU the power-up transient held its step near 75 ns once the supply ramp was over, so a 1.6 ms run would have taken hours. The default solver takes the 10 us steps allowed and runs the whole testbench in about 3 minutes, so this testbench does not select KLU. The codes and step testbenches slowed the same way once the filter was drawn and the FAST switch was in: at tt the settle run took 13 minutes on KLU and about 4 minutes on the default solver, with the same settling time (1.4404 against 1.4405 us). Both now return to the default solver, and the DC testbenches keep KLU.
