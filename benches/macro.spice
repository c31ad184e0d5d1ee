* Meanta under test

.include ../spice/meanta.spice
.include harness.spice

* KLU factors the extracted array's matrix in about half the time of the default solver
.option klu

* Newton's method finds the mirror and fold from a cold start only by gmin stepping, so their nodes are seeded too.
.nodeset v(iref)=0.93 v(xdut.vcas)=1.03 v(xdut.xtrim.fold)={vdd-1.1} v(xdut.xtrim.pcas)={vdd-1.15}
