# Trim waits shorter than the gate line's settling

## Failure

The production trim procedure waited 200 ms after power-up and 100 ms after every trim write. At ss_cold the output current needs 226 ms after power-up and 132 ms after the search's first write (trim code 0 to 16) to come within 0.5 LSB of its final value, by the gate line's time constant of 27.4 ms (`signoff sim build/gateline.toml gate_line --corner ss_cold --samples 0 --out build/signoff/gateline-ss_cold -j 2`, extracted array). The power-up transient of the whole macro at ss_cold gives 221 ms (record of power-up and trim settling). With the old waits, the first reading of the search was still 1.6 LSB from its final value at ss_cold, and the power-up tail added 1.3 LSB more at the end of the power-up wait.

## Cause

The waits were sized for a time constant of 14 to 17 ms. The measured gate line has 108 pF at tt and 118 pF at ss_cold (the MIM, the array's gates and the drawn array's wiring), and the filter resistor rises to 233 MOhm at -20 C once the kit's temperature coefficient is applied, which ngspice drops. The time constant is therefore 19.3 ms at tt and 27.4 ms at ss_cold.

The settle also takes more time constants than a linear step would suggest. The output current follows gline exponentially near its end, so the tail's amplitude is the array's gm times gline's change. After power-up this is about 1,880 LSB at ss_cold, not the 255 LSB of full scale, and the settle to 0.5 LSB takes 8.2 time constants. The largest write of the search, 58 LSB of full-scale change, takes 4.8. The old waits gave 7.3 and 3.6 time constants at ss_cold.

The trim itself runs at 27 C and 1.8 V. At the ss process there (high R and C, tau 24.1 ms) the first write still needs 116 ms, so the old settle wait was short under trim conditions too.

## Fix

The procedure now waits 260 ms after power-up and 160 ms after every trim write, which leaves about one time constant of ss_cold beyond each settle time. The settle wait also covers a write across the whole trim range (31 to 0, 152 ms at ss_cold), which the search never makes. A trim of eight writes takes 0.54 s longer per part. The trim tests pin both waits and check, with the time constant and tails of ss_cold, that each leaves less than 0.5/e LSB.
