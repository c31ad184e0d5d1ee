# Power-up and trim settling

The array's gates hang on GLINE, which the gate-line filter feeds from the 32 reference cells through a res_xhigh_po of 180 MOhm (tt) and holds with 70 pF of MIM, the array's gates and the drawn array's wiring. Every change of the reference reaches the output with the filter's time constant, whether it comes from power-up or from a trim write. The production trim procedure therefore waits 260 ms after power-up and 160 ms after every trim write before it reads the full scale. This record gives the time constant at each corner and the time that the output current needs to come within 0.5 LSB of its final DC value, 1 LSB being the final full scale / 255.

Every figure below but the filter resistance comes from the whole macro at code 255, with the drawn array as its extracted netlist with wiring capacitance and the other blocks as their xschem netlists (extracted array). The runs used a configuration that includes `signoff/meanta.toml` and adds the gate_line and power_up testbenches.

## Time constant

The gate_line testbench takes the filter's resistance from an operating point of the filter alone at 10 mV. The kit's combined models leave out the resistor's temperature coefficient, so the testbench applies it by hand (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C, rs the sheet resistance of the corner). C_gline is the imaginary part of the admittance seen by an AC current into GLINE at 1 kHz, at trim code 12 with OUT held at 0.9 V. It moves by less than 0.02% from 316 Hz to 3.16 kHz, so the reading is capacitive.

| Corner | R in the models | R with the coefficient | C_gline | tau |
|---|---|---|---|---|
| tt (1.80 V, 27 C) | 180.1 MOhm | 179.2 MOhm | 107.7 pF | 19.3 ms |
| ss_cold (1.62 V, -20 C, high R and C) | 207.1 MOhm | 232.7 MOhm | 117.8 pF | 27.4 ms |
| ff_hot (1.98 V, 85 C, low R and C) | 153.1 MOhm | 133.3 MOhm | 98.4 pF | 13.1 ms |
| ss at 27 C and 1.8 V (trim conditions) | 207.1 MOhm | 206.1 MOhm | 116.9 pF | 24.1 ms |

The runs were `signoff sim build/gateline.toml gate_line --corner CORNER --samples 0 --out build/signoff/gateline-CORNER -j 2` for the three corners, and the same at ss_cold with `--at temp=27 --at vdd=1.8 --out build/signoff/gateline-ss-27c` for the trim conditions. Each takes under a minute of wall time, the array's extraction included.

## Power-up

The power_up testbench ramps VDD and IREF together from zero in 10 us. CODE is held at 255 and TRIM at 12, each pin through 1 kOhm from a source that follows VDD, and OUT is loaded with the amplifier's input (0.9 V through 10 kOhm, 20 pF across). The transient runs 400 ms with Gear integration and a largest step of 0.2 ms. The final value is an operating point of the same deck at the end state. The settle time is the last time step at which the current read through the 10 kOhm lies outside the 0.5 LSB band, so it is late by up to one step.

The transient runs on the kit's models, whose filter resistance lacks the temperature coefficient. Its times are therefore scaled by the ratio of the two resistances in the table above (1.1234 at ss_cold, 0.9951 at tt), because the filter's R C sets every part of the settle that lasts longer than a few microseconds.

| Corner | Settle in the models | Settle with the coefficient | End error | gline below gref at the end |
|---|---|---|---|---|
| ss_cold | 197.1 ms | 221.4 ms | 0.0003 LSB | 0.05 uV |
| tt | 155.1 ms | 154.3 ms | 0.00001 LSB | 0.004 uV |

The current ends at its DC value and gline ends at gref, so no node sticks during power-up.

## Trim writes

The same testbench starts from the operating point at trim code 0, writes code 31 at 1 ms and code 0 again at 251 ms, with 1 us edges on the trim pins.

| Corner | Write | Change | Settle in the models | Settle with the coefficient | End error |
|---|---|---|---|---|---|
| ss_cold | 0 to 31 | 6.515 to 10.250 uA | 129.4 ms | 145.4 ms | -0.004 LSB |
| ss_cold | 31 to 0 | 10.250 to 6.515 uA | 134.9 ms | 151.5 ms | 0.004 LSB |
| tt | 0 to 31 | 6.520 to 10.262 uA | 103.1 ms | 102.6 ms | -0.0002 LSB |
| tt | 31 to 0 | 10.262 to 6.520 uA | 107.2 ms | 106.7 ms | 0.0004 LSB |

The runs were `signoff sim build/gateline.toml power_up --corner ss_cold --samples 0 --out build/signoff/gateline-power-up -j 2` (5 min 10 s of wall time) and the same at tt with `--out build/signoff/gateline-power-up-tt`.

## Settle times at every corner

The gate_line testbench also estimates each settle from tau. Near its end, the output current follows gline exponentially, so the tail's amplitude is the array's gm times gline's change, taken from operating points at both trim codes. The estimate is tau ln(A / 0.5), with A the larger of that amplitude and the full-scale change, in LSB of the final full scale. At ss_cold it lies within 3% above the transient (225.7 ms against 221.4 ms after power-up, 146.4 ms against 145.4 ms and 155.7 ms against 151.5 ms for the full-range writes).

The search's largest write is its first trial, code 16, when the trim pins power up at 0. It changes the full scale by about 58 LSB at every corner. Every later write of the search changes the code by 8 or less.

| Corner | tau | Power-up | Write 0 to 16 | Write 31 to 0 |
|---|---|---|---|---|
| tt | 19.3 ms | 157.1 ms | 93.2 ms | 109.7 ms |
| ss_cold | 27.4 ms | 225.7 ms | 132.2 ms | 155.7 ms |
| ff_hot | 13.1 ms | 105.0 ms | 63.3 ms | 74.4 ms |
| ss at 27 C and 1.8 V | 24.1 ms | 195.9 ms | 116.2 ms | 136.8 ms |

These are the estimates of the gate_line testbench in the runs named under Time constant.

## Waits of the production trim

| Wait | Now | Longest settle, ss_cold | Margin | Before |
|---|---|---|---|---|
| after power-up | 260 ms | 225.7 ms | 34 ms (1.2 tau) | 200 ms |
| after every trim write | 160 ms | 132.2 ms | 28 ms (1.0 tau) | 100 ms |

The waits before were too short at ss_cold, and the settle wait was also too short for the ss process under trim conditions. The settle wait now covers the full-range write of 151.5 ms at ss_cold too, which the search never makes. At tt and ff_hot both waits hold with more margin.

## Rerunning

`make gate-line` writes `build/gateline.toml` and reruns the gate_line testbench at tt, ss_cold and ff_hot. `make power-up` reruns the transient at ss_cold and keeps its command, output and wall time in `build/signoff/power-up.log`. No script writes this record, so its figures must be updated from their output.

The gate_line runs at the three corners and at the trim conditions were repeated with the commands under Time constant, and every gate_line figure in this record held to the digits given. The power-up transient was not repeated, because no gate_line figure moved.
