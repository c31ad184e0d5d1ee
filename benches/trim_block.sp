* Meanta trim mirror alone: 32 trim codes, with its outputs held

.param trim=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 1u

.include trim_pins.spice

xtrim iref trim0 trim1 trim2 trim3 trim4 it ib vdd 0 mirror_trim

* Outputs held near gref and vcas, where the reference and the bias diode hold them
vit held 0 0.74
vmeasure it held 0
vib ib 0 1.03

* Newton's method finds the mirror and fold from a cold start only by gmin stepping, so their nodes are seeded.
.nodeset v(iref)=0.93 v(xtrim.fold)={vdd-1.1} v(xtrim.pcas)={vdd-1.15}

.include trim_sweep.spice
