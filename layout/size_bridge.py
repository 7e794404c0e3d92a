"""Sizes the bridge of albedo_cdac from its extracted netlist: Cb = (32 Cu + 16 Ct + Cp)/31."""
import argparse
import os
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "layout" / "albedo_cdac.sizes"

# loads outside the cell, as the schematic estimates them
RESET_DRAIN = 1.5e-15   # lsbtop reset switch in the sampler
SWITCH_DRAIN = 0.4e-15  # each 0.5 um finger of a trim switch
FINGERS = {"t4": 16, "t3": 8, "t2": 4, "t1": 2, "t0": 1, "th": 1}

GROUND = {"0", "vss", "untied_substrate"}
MSB = ["b9", "b8", "b7", "b6", "b5", "bd"]
LSB = ["l4", "l3", "l2", "l1", "l0", "lt"]
FLOATING = ["top", "lsbtop", "t3", "t2", "t1", "t0", "th"]


def kit_parameter(path, name):
    match = re.search(rf"\b{name}\s*=\s*([-\d.e]+)(u?)", path.read_text())
    if not match:
        raise SystemExit(f"{name} not found in {path}")
    return float(match[1]) * (1e-6 if match[2] else 1)


def mim_model():
    """Area and perimeter terms of cap_mim_m3_1 at the typical corner (F/um^2, F/um, um)."""
    ngspice = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice"
    corner = ngspice / "r+c" / "res_typical__cap_typical__lin.spice"
    widening = kit_parameter(ngspice / "sky130_fd_pr__model__r+c.model.spice", "m3_dw") * 1e6
    return kit_parameter(corner, "camimc"), kit_parameter(corner, "cpmimc"), widening


def mim(w, l, model):
    area, perimeter, widening = model
    return area * (w + widening) * (l + widening) + perimeter * 2 * (w + l + 2 * widening)


def mim_length(farads, w, model):
    area, perimeter, widening = model
    return (farads - perimeter * 2 * (w + widening)) / (area * (w + widening) + 2 * perimeter) - widening


def read_netlist(path, model):
    """Every capacitance between two nets, MIM devices and wiring apart."""
    devices, wiring = {}, {}
    text = path.read_text()
    # a bench's cell file holds other extracted cells after this one
    cell = re.search(r"^\.subckt albedo_cdac .*?^\.ends", text, re.S | re.M | re.I)
    if cell:
        text = cell[0]
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and "cap_mim_m3_1" in line:
            values = dict(word.split("=") for word in words[4:] if "=" in word)
            pair = tuple(words[1:3])
            devices[pair] = devices.get(pair, 0) + mim(float(values["w"]), float(values["l"]), model)
        elif words[0][0] in "Cc":
            pair = tuple(words[1:3])
            wiring[pair] = wiring.get(pair, 0) + float(words[3])
    if not devices:
        raise SystemExit(f"no MIM capacitor in {path}")
    return devices, wiring


def between(table, a, b):
    return table.get((a, b), 0) + table.get((b, a), 0)


def node_matrix(capacitors, nodes):
    """Nodal capacitance matrix of the given nets, every other net held at ground."""
    index = {net: n for n, net in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for (a, b), farads in capacitors.items():
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += farads
                if other in index:
                    matrix[index[one], index[other]] -= farads
    return matrix, index


def weighing_network(capacitors):
    """Capacitances of top and lsbtop while weighing at trim code 16, every driven node grounded:
    as drawn, and with the floating trim plates folded in."""
    matrix, index = node_matrix(capacitors, FLOATING)
    matrix[index["lsbtop"], index["lsbtop"]] += RESET_DRAIN
    for net in FLOATING[2:]:
        matrix[index[net], index[net]] += FINGERS[net] * SWITCH_DRAIN
    folded = matrix[:2, :2] - matrix[:2, 2:] @ np.linalg.solve(matrix[2:, 2:], matrix[2:, :2])
    return matrix[:2, :2], folded


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", type=Path,
                        default=ROOT / "build" / "signoff" / "albedo_cdac" / "netlists" / "albedo_cdac.spice",
                        help="extracted netlist with the schematic's net names, as a sign-off run or signoff sim writes it")
    parser.add_argument("--write", action="store_true", help="write the new bridge length into the sizes file")
    arguments = parser.parse_args()

    model = mim_model()
    devices, wiring = read_netlist(arguments.netlist, model)
    capacitors = dict(devices)
    for pair, farads in wiring.items():
        capacitors[pair] = capacitors.get(pair, 0) + farads

    direct, reduced = weighing_network(capacitors)
    bridge = -reduced[0, 1]
    bridge_device = between(devices, "top", "lsbtop")
    lsb = sum(between(capacitors, "lsbtop", net) for net in LSB)
    trim16 = between(capacitors, "lsbtop", "t4")
    unit = between(capacitors, "top", "b5")
    cp = reduced[1, 1] - bridge - lsb - trim16
    floating = reduced[1, 1] - direct[1, 1] + sum(between(capacitors, "lsbtop", net) for net in FLOATING[2:])

    # balance of the weighing: b5 against the lsb array, equal to the formula for equal units
    needed = unit * (lsb + trim16 + cp) / (lsb - unit)
    drawn = needed - (bridge - bridge_device)
    sizes = dict(line.split() for line in SIZES.read_text().splitlines() if line.strip())
    width = float(sizes["bridge_w"])
    length = round(mim_length(drawn, width, model) / 0.005) * 0.005

    print(f"cu {unit * 1e15:.2f} fF with wiring, lsb array {lsb * 1e15:.2f} fF, 16 ct {trim16 * 1e15:.2f} fF")
    print(f"cp {cp * 1e15:.2f} fF (floating trim plates {floating * 1e15:.2f} fF, reset switch drain {RESET_DRAIN * 1e15:.1f} fF)")
    print(f"cb {needed * 1e15:.2f} fF, of which {(bridge - bridge_device) * 1e15:.2f} fF wiring")
    print(f"bridge {width:g} x {length:.3f} um ({mim(width, length, model) * 1e15:.2f} fF), "
          f"drawn now {sizes['bridge_l']} um ({bridge_device * 1e15:.2f} fF)")
    if arguments.write:
        sizes["bridge_l"] = f"{length:.3f}"
        SIZES.write_text("".join(f"{key} {value}\n" for key, value in sizes.items()))


if __name__ == "__main__":
    main()
