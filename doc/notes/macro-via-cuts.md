# Top-level vias without cuts in the macro's GDS

## Failure

The first cut of the macro's top cell matched its schematic in Magic's own hierarchical extraction, but `signoff extract signoff/meanta_macro.toml meanta` failed: every port of the macro lacked its devices (for example, port IREF lacked 3,507 nfet_01v8 gates), and the flat netlist held the port labels on nets with no device.

## Cause

The top cell drew its via3 and via4 as 0.2 um and 0.8 um squares, the size of the cut alone. Magic's contact types include their border, and its GDS output cuts a via only where the contact area holds the cut and that border (0.32 um for via3, 1.18 um for via4). Magic connected the metals through the undersized contacts when it extracted from the .mag, so the fault showed only in the flat extraction from the GDS that signoff runs.

## Fix

The script draws via3 as a 0.32 um contact and via4 as a 1.18 um contact, with their metal pads around them. LVS of the whole macro then matched.
