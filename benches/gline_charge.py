#!/usr/bin/env python3
"""Meanta charge onto GLINE for a 0 to 255 step"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meanta import cells, coupling, netlist, ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
HELD = "GLINE"



def instance_nets(text, subckt_name, instance):
    """Nets that one instance of a subcircuit connects, by the instance's master's port names."""
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0].lower() == instance.lower():
            return [word for word in words[1:-1] if "=" not in word]
    raise ValueError(f"no instance {instance} in {subckt_name}")


def macro_probes(top_ports):
    """The bench's node name for each port of meanta, through the bench's xdut."""
    bench_nets = instance_nets((ROOT / "benches" / "harness.spice").read_text(), "bench", "xdut")
    if len(bench_nets) != len(top_ports):
        raise ValueError("port counts of meanta differ from the bench's instance")
    return {port.lower(): net.lower() for port, net in zip(top_ports, bench_nets)}


def probes(array_ports):
    """The bench's node name for each port of dac_array, through the top level and the bench's xdut."""
    top_ports, top_body = netlist.subckt((ROOT / "spice" / "meanta.spice").read_text(), "meanta")
    array_nets = instance_nets("\n".join(top_body), "meanta", "xarr")
    if len(array_nets) != len(array_ports):
        raise ValueError("port counts of dac_array differ from its instance")
    outer = macro_probes(top_ports)
    names = {}
    for port, net in zip(array_ports, array_nets):
        names[port.lower()] = outer.get(net.lower(), f"xdut.{net.lower()}")
    return names


def control_lines():
    """Two operating points, code 255 then code 0, each written whole to an ASCII raw file. One file
    reads far faster than a thousand vectors echoed one by one from the flat macro's plot."""
    lines = ["set filetype=ascii", "op", "write high.raw"]
    lines += [f"alter vcode{bit} dc=0" for bit in range(8)]
    lines += ["op", "write low.raw"]
    return "\n".join(lines)


def voltages(point, nodes, code):
    """The voltage of each coupled node in one operating point. A node that the point lacks fails."""
    missing = sorted(name for name in nodes.values() if name not in point)
    if missing:
        raise RuntimeError(f"the operating point at code {code} holds no {', '.join(missing[:5])}")
    return {node: point[name] for node, name in nodes.items()}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    configured = pathlib.Path(os.environ["SIGNOFF_NETLIST"])

    # Read GLINE's coupling capacitors from the flat macro's netlist, or else from the array's
    text = netlist.expanded(configured)
    flat = "meanta" in cells.extracted(text)
    block = "meanta" if flat else "dac_array"
    print(f"gline_charge: coupling capacitors of GLINE in the extracted {block}", flush=True)
    ports, body = netlist.subckt(text, block)
    capacitors = netlist.capacitors(body)
    coupled = coupling.couplings(capacitors, HELD)
    coupled = {node: farads for node, farads in coupled.items() if node not in ("0", "vss")}
    if not coupled:
        raise RuntimeError(f"the {block} netlist holds no capacitor from GLINE to another net, so it is not extracted")
    if flat:
        names = macro_probes(ports)
        nodes = {node: names.get(node, f"xdut.{node}") for node in coupled}
    else:
        names = probes(ports)
        nodes = {node: names.get(node, f"xdut.xarr.{node}") for node in coupled}
    top = f".include {ROOT}/benches/macro_flat.spice" if flat else f".include {ROOT}/benches/macro.spice"

    # Take the coupled nets' voltages at codes 255 and 0 with the amplifier's load
    print(f"gline_charge: {len(nodes)} coupled nets, operating points at codes 255 and 0", flush=True)
    deck = folder / "gline.sp"
    deck.write_text(f"""* coupled nets of GLINE at codes 255 and 0
.include {configured}
{top}
.include {ROOT}/benches/tia.spice
.include {ROOT}/benches/code255.spice
.include {header}
.control
set num_threads=1
{control_lines()}
.endc
.end
""")
    for name in ("high.raw", "low.raw"):
        (folder / name).unlink(missing_ok=True)
    ngspice.run(deck, folder)
    points = {code: ngspice.operating_point(folder / f"{name}.raw") for code, name in ((255, "high"), (0, "low"))}
    high, low = voltages(points[255], nodes, 255), voltages(points[0], nodes, 0)
    offset = max(abs(point["xdut.gline"] - point["xdut.gref"]) for point in points.values()) * 1e6

    # Sum the charge and the coupling of the nets that move
    charge = coupling.step_charge(coupled, low, high)
    shares = sorted(coupled, key=lambda node: -abs(coupled[node] * (high[node] - low[node])))
    for node in shares[:5]:
        print(f"gline_charge: {node} {coupled[node] * 1e15:.4g} fF, moves {high[node] - low[node]:+.4f} V", flush=True)
    moving = {node: farads for node, farads in coupled.items() if abs(high[node] - low[node]) > 0.01}
    print(f"gline_coupling_ff = {sum(coupled.values()) * 1e15:.6g}")
    print(f"gline_switched_ff = {sum(moving.values()) * 1e15:.6g}")
    print(f"charge_fc = {abs(charge) * 1e15:.6g}")
    print(f"gline_offset_uv = {offset:.6g}")
    print(f"out_wiring_ff = {coupling.wiring(capacitors, 'OUT') * 1e15:.6g}")

    # FAST is low at both codes, so its fall after power-up is counted by its own edge
    if flat:
        fast = coupled.get("fast", 0.0)
        edge = fast * float(os.environ["SIGNOFF_VDD"])
        print(f"gline_charge: FAST {fast * 1e15:.4g} fF, falls {float(os.environ['SIGNOFF_VDD']):.3g} V", flush=True)
        print(f"fast_charge_fc = {edge * 1e15:.6g}")
        print(f"flat_charge_fc = {(abs(charge) + edge) * 1e15:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"gline_charge: {error}", file=sys.stderr)
        sys.exit(1)
