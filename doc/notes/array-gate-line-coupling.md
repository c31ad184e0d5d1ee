# Switched nets coupling onto the drawn gate line

## Failure

The first drawings of the current array put more switched capacitance on GLINE than the layout target of about 2 fF for the whole array. Three paths showed up in the extracted netlists, each read from the capacitors that Magic extracts between GLINE and the other nets.

| path | first drawing | drawn array now |
|---|---|---|
| D and DB of the row below, whole array | 2.00 fF (D) and 2.25 fF (DB) | 0.38 fF and 0.38 fF |
| tail nodes, per active cell | 7.1 aF (1.8 fF scaled to 255 cells) | 1.3 aF (0.32 fF for the whole array) |
| D7 trunk beside the array, test array | 0.18 fF | 5.5 aF |
| OUT, whole array | 290 fF | 24 fF |

The whole-array figures come from `signoff extract signoff/dac_array.toml dac_array` (extracted). The per-cell and trunk figures come from a test array of 2 columns by 6 active rows, drawn by the same script with `columns 2` and `half_rows {{7 7} ref {4 0}}` and extracted by signoff with capacitance only.

## Cause

Magic's extraction couples an edge to other layers as far as 8 um away (the kit's side halo), and a rail on the same metal between two conductors shields them only in part.

- Every row had the same orientation, so a row's switch-line slots on metal2 ended 0.35 um below the next row's rail, with that row's M2A segment, its GLINE poly and its lowest gate strip 0.6 um further on. A row 1 um taller cut this coupling by only about 40% on a test array.
- The tail bar and the tail diffusions in the switch column had only metal2 shields beside them, and no conductor on metal1 between them and the GLINE track below.
- The GLINE tracks started at the array's left edge, 1 um from the D7 trunk.

## Fix

Odd rows are mirrored, so that the slots of two rows face each other and every M2 stack faces a rail. A VSS plate on metal1 covers the switch column between the tail and the GLINE track, tied to the upper VSS shield by a via. The static tracks (GLINE, GREF, VCAS, OUT and DUMP) start 8 um inside the left ring column, well away from the switch-line trunks. The remaining D and DB capacitances are equal to within the extraction's resolution, so their charges cancel for a full-scale step, and a 0-to-255 step puts -0.07 fC onto GLINE. That figure takes the net voltages from two operating points of the extracted array at codes 0 and 255, under the conditions of the array's compliance testbench at tt, run in ngspice outside signoff.

The figures above were first read with OUT held, as in the array's compliance testbench. In the macro, OUT sits behind the amplifier's 10 kOhm input and moves about 80 mV between codes 0 and 255, so the OUT track on metal3, 0.3 um beside the GLINE track on metal2 in every row, put 23 fC onto GLINE for a full-scale step at tt (gline_charge testbench, extracted). A VSS plate on metal3 now covers each row's GLINE track from the left ring to the static trunks, tied to the VSS shield below it at the row's left end. GLINE couples 24 fF to OUT, and the step puts 2.1 fC onto GLINE at ff_hot (`signoff sim signoff/meanta.toml gline_charge --corner ff_hot`, extracted).
