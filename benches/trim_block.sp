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

.control
set num_threads=1

* Print the fold node and the base branch's drain at the nominal code and at the top code, from the sweep
let fold = v(xtrim.fold)[12]
let drain = v(xtrim.nbase)[12]
let drain_top = v(xtrim.nbase)[31]
echo "fold_v = $&fold"
echo "branch_drain_v = $&drain"
echo "branch_drain_code31_v = $&drain_top"

* Trim reach with the reference 20% off, against the I_t that gives 8.00 uA full scale
setplot const
let target = 8u * 32 / 255

* Raise the lowest reference to the target at the top code
alter iref dc=0.8u
alter vtrimcode dc=31
setplot const
op
let reach_up = 100 * (i(vmeasure) / target - 1)
echo "reach_up_pct = $&reach_up"

* Bring the highest reference down to the target at the bottom code
alter iref dc=1.2u
alter vtrimcode dc=0
setplot const
op
let reach_down = 100 * (1 - i(vmeasure) / target)
echo "reach_down_pct = $&reach_down"
.endc
