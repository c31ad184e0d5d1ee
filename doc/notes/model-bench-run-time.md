# Model bench too slow for its samples

## Failure

The first cut of the model bench ran one deck of the array alone for each trim code that the search tried, each with nine operating points and an output sweep from 0 to 1.8 V. A nominal run at tt took 5 min 27 s (`signoff sim signoff/meanta.toml model --corner tt --samples 0 --out build/signoff/model -j 1`, extracted array), and in a mismatch sample one deck of the array took over 3 minutes. The inl, inl_trimmed and dnl_all_codes rows take 30 samples, and the planted model fault runs them again, so the bench alone would have taken most of the 30 minutes that CI has on 8 cores.

## Cause

Three things added up. ngspice kept every node and device current of the 2,221-transistor array for each operating point, and creating those vectors took about three quarters of a nominal deck's time. The default sparse solver took 2 s for each operating point, where KLU takes 0.4 s. With the mismatch models drawn, Newton's method never converges on the array, not even from the previous point of a DC sweep, so every operating point went through dynamic gmin stepping at about 250 iterations. The note on operating points that need gmin stepping already records that every mismatch operating point of the macro steps gmin.

## Fix

The array deck saves only the output current, runs on KLU and starts every operating point from three fixed gmin steps (`.option klu noopiter gminsteps=3`), which reach the same point in 37 iterations. On one sample deck and one nominal deck every printed current came out equal to the last digit before and after. The bench also runs every trim code that the search will likely try in one deck. It forecasts them from the trim mirror's currents and the array's nominal gain of 255/32, and runs a code that the forecast missed in a second deck on the same netlist, so that a mismatch sample draws the same array in both. The output is swept only below the knee, from 0 to 0.2 V, with single points at 0.9 and 1.4 V. A run now takes about 65 s of one core, nominal or sampled (`signoff sim signoff/meanta.toml model --corner tt --samples 3 --out build/signoff/model-samples -j 4`, 95 s of wall time for four runs).
