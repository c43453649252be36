#!/usr/bin/env python3
# Bottom-plate load of the bridge DAC from the extracted netlist

import argparse
import os
import sys
from pathlib import Path

try:
    import numpy as np
except ImportError as error:
    sys.exit(f"plate_load: numpy does not import ({error})")

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_weights  # noqa: E402

BITS = range(10, -1, -1)

# Netlist widths in um: sky130A writes them in um (scale 1e-6), ihp-sg13g2 in metres
WIDTH_UM = {"sky130A": 1.0, "ihp-sg13g2": 1e6}


def say(message):
    print(f"plate_load: {message}", flush=True)


def plate_loads(netlist, kit, corner):
    """MIM, wiring, switch capacitance and switch width on each bottom plate."""
    nets = dac_weights.merge_nets(netlist)
    top, bridge, plates = dac_weights.locate_nodes(nets)
    by_root = {root: bit for bit, root in plates.items()}
    loads = {bit: {"mim": 0.0, "wiring": 0.0, "switches": 0.0, "width_um": 0.0} for bit in plates}

    # A capacitor from a plate to X or B adds to its weight, and one to any other net loads it
    for first, second, value in netlist.capacitors:
        first, second = nets.find(first), nets.find(second)
        if first == second:
            continue
        for node, other in ((first, second), (second, first)):
            if node in by_root:
                part = "mim" if other in (top, bridge) else "wiring"
                loads[by_root[node]][part] += value

    # MIM devices to X or B are the plate's own, and junction and overlap of the switches load it
    mim = dac_weights.MIM_DEVICES[kit.name]
    pattern = dac_weights.TRANSISTOR_PATTERN[kit.name]
    for device in netlist.devices:
        roots = [nets.find(node) for node in device["nodes"]]
        if device["model"] == mim:
            if len(roots) != 2:
                raise dac_weights.CheckError(f"{device['where']}: {mim} with {len(roots)} terminals")
            value = kit.mim(device["parameters"], corner["celsius"])
            for node, other in ((roots[0], roots[1]), (roots[1], roots[0])):
                if node in by_root:
                    part = "mim" if other in (top, bridge) else "wiring"
                    loads[by_root[node]][part] += value
            continue
        if not pattern.match(device["model"]):
            raise dac_weights.CheckError(f"{device['where']}: device {device['model']} is not known on {kit.name}")
        if len(roots) != 4:
            raise dac_weights.CheckError(f"{device['where']}: {device['model']} with {len(roots)} terminals")
        drain, gate, source, bulk = roots
        for terminal, node in (("d", drain), ("s", source)):
            if node not in by_root:
                continue
            if "w" not in device["parameters"]:
                raise dac_weights.CheckError(f"{device['where']}: {device['model']} without w")
            value = kit.transistor(device["model"], device["parameters"], terminal,
                                   corner["supply"], corner["celsius"])
            load = loads[by_root[node]]
            load["switches"] += value["junction"] + value["overlap"]
            load["width_um"] += device["parameters"]["w"] * WIDTH_UM[kit.name]
    for bit, load in loads.items():
        if load["mim"] <= 0:
            raise dac_weights.CheckError(f"bottom plate bp[{bit}] has no MIM to X or B")
    return loads


def fit(widths, totals):
    """Load per um of switch width and fixed load, fitted to every plate in relative terms."""
    widths = np.asarray(widths, dtype=float)
    totals = np.asarray(totals, dtype=float)
    if len(widths) < 2 or np.ptp(widths) <= 0:
        raise dac_weights.CheckError("every plate has the same switch width, so the fit has no slope")
    matrix = np.column_stack([widths, np.ones_like(widths)]) / totals[:, None]
    (per_um, fixed), *_ = np.linalg.lstsq(matrix, np.ones_like(totals), rcond=None)
    return per_um, fixed


def read_table(path):
    """Switch width in um and load in F of each plate, one pair a line."""
    path = Path(path)
    if not path.is_file():
        raise dac_weights.CheckError(f"table {path} does not exist")
    widths, totals = [], []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != 2:
                raise dac_weights.CheckError(f"{path}:{number}: expected a width and a load, not '{line.strip()}'")
            try:
                widths.append(dac_weights.parse_number(words[0]))
                totals.append(dac_weights.parse_number(words[1]))
            except ValueError as error:
                raise dac_weights.CheckError(f"{path}:{number}: {error}") from None
    return widths, totals


def print_fit(per_um, fixed):
    print(f"width_f_um = {per_um * 1e15:.4f}")
    print(f"route_f = {fixed:.4e}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="plate_load.py", description="Load of each bridge DAC bottom plate over its MIM")
    parser.add_argument("--kit")
    parser.add_argument("--corner")
    parser.add_argument("--netlist", help="extracted bridge_dac netlist")
    parser.add_argument("--fit", help="fit a table of switch widths and loads alone")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    options = parser.parse_args(arguments)
    if options.fit:
        print_fit(*fit(*read_table(options.fit)))
        return 0
    if not (options.kit and options.corner and options.netlist):
        parser.error("give --kit, --corner and --netlist, or --fit")

    kit, corner = dac_weights.open_kit(options.kit, options.corner, options.pdk_root)
    say(f"reading {options.netlist}")
    netlist = dac_weights.read_netlist(options.netlist)
    loads = plate_loads(netlist, kit, corner)

    # Print each plate and the fit
    print(f"{'bit':>3} {'MIM fF':>9} {'wiring fF':>10} {'switches fF':>12} {'width um':>9} {'k':>7} {'fit k':>7}")
    per_um, fixed = fit([loads[bit]["width_um"] for bit in BITS],
                        [loads[bit]["wiring"] + loads[bit]["switches"] for bit in BITS])
    for bit in BITS:
        load = loads[bit]
        ratio = (load["wiring"] + load["switches"]) / load["mim"]
        fitted = (per_um * load["width_um"] + fixed) / load["mim"]
        print(f"{bit:>3} {load['mim'] * 1e15:9.1f} {load['wiring'] * 1e15:10.1f} {load['switches'] * 1e15:12.1f} "
              f"{load['width_um']:9.2f} {ratio:7.3f} {fitted:7.3f}")
    print_fit(per_um, fixed)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (dac_weights.CheckError, OSError, ValueError) as error:
        print(f"plate_load: {error}", file=sys.stderr)
        sys.exit(1)
