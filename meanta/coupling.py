"""Charge that a code step couples onto a net"""


def couplings(capacitors, net):
    """Farads from net to each other node, summed over the capacitors between them."""
    net = net.lower()
    found = {}
    for first, second, farads in capacitors:
        ends = {first.lower(), second.lower()}
        if net not in ends or len(ends) == 1:
            continue
        (other,) = ends - {net}
        found[other] = found.get(other, 0.0) + farads
    return found


def step_charge(coupled, before, after):
    """Coulombs pushed onto the held net when every coupled node moves from before to after."""
    missing = sorted(node for node in coupled if node not in before or node not in after)
    if missing:
        raise ValueError(f"no voltage for coupled nodes {', '.join(missing[:5])}")
    return sum(farads * (after[node] - before[node]) for node, farads in coupled.items())


def wiring(capacitors, net):
    """Farads of every capacitor with one end on net and the other elsewhere, ground included."""
    return sum(couplings(capacitors, net).values())
