* Meanta drawn whole, extracted flat, under test

.include harness.spice

* The flat macro stays on ngspice's default solver. With KLU its operating points at ff_hot failed
* every gmin and source step and ended on a false state.

* The flat extraction names the fold's nodes by their instance, xtrim_fold for xtrim.fold.
.nodeset v(iref)=0.93 v(xdut.vcas)=1.03 v(xdut.xtrim_fold)={vdd-1.1} v(xdut.xtrim_pcas)={vdd-1.15}
