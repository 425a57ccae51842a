"""Largest terminal voltages of the thin-oxide transistors in the settled phases of the stress bench."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# 1.8 V devices of the kit: the standard, low- and high-threshold NMOS and PMOS
THIN = re.compile(r"^msky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")
PHASES = {1: "idle low", 2: "tie-up"}
KINDS = ("vds", "vgs", "vgd", "vgb")

# The largest voltages may move this much between the first and last stored points of a phase
SETTLED_V = 0.01


class StressError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str


def thin_devices(listing, under="xdut."):
    """The thin-oxide transistors of an expanded ngspice listing whose instance path starts with `under`."""
    devices = []
    for line in listing.splitlines():
        if not re.match(r"^\s*\d+\s*:\s*m\.", line):
            continue
        found = DEVICE_LINE.match(line)
        if not found:
            raise StressError(f"unreadable device line: {line[:120]}")
        name, *nodes = found.groups()
        path, _, model = name[2:].rpartition(".")
        if THIN.match(model) and path.startswith(under):
            devices.append(Device(path, *(node.lower() for node in nodes)))
    if not devices:
        raise StressError(f"no thin-oxide transistor under {under!r} in the listing")
    return devices


def read_raw(text):
    """Names and values (points x variables) of an ngspice ASCII raw file."""
    try:
        header, values = text.split("Values:\n", 1)
        count = int(re.search(r"^No\. Variables:\s*(\d+)$", header, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)$", header, re.M).group(1))
        rows = header.split("Variables:\n", 1)[1].strip("\n").split("\n")
    except (ValueError, AttributeError, IndexError):
        raise StressError("not an ngspice ASCII raw file") from None
    names = []
    for row in rows:
        fields = row.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise StressError(f"unreadable variable line: {row[:120]}")
        names.append(fields[1].lower())
    tokens = values.split()
    if len(names) != count or points < 2 or len(tokens) != points * (count + 1):
        raise StressError(f"raw file holds {len(tokens)} numbers, not {points} points of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise StressError("unreadable number in the raw file") from None
    if not np.all(table[:, 0] == np.arange(points)):
        raise StressError("raw file points are out of order")
    return names, table[:, 1:]


def node_voltages(names, row):
    """Node voltages of one point, by node name; currents and internal body nodes are left out."""
    volts = {"0": 0.0}
    for name, value in zip(names, row):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            volts[name[2:-1]] = float(value)
    return volts


def stresses(device, volts):
    """|VDS|, |VGS|, |VGD| and |VGB| of one device."""
    try:
        drain, gate, source, bulk = (volts[node] for node in
                                     (device.drain, device.gate, device.source, device.bulk))
    except KeyError as error:
        raise StressError(f"{device.name}: node {error} has no voltage") from None
    return {"vds": abs(drain - source), "vgs": abs(gate - source), "vgd": abs(gate - drain), "vgb": abs(gate - bulk)}


def worst(devices, phases):
    """For each kind the largest value over devices and phases, with where it was found.

    phases: {phase number: node voltages}."""
    found = {}
    for phase, volts in phases.items():
        for device in devices:
            for kind, value in stresses(device, volts).items():
                if kind not in found or value > found[kind][0]:
                    found[kind] = (value, device.name, phase)
    return found


def settled_phase(devices, phase, text):
    """Node voltages at the last point of a phase, once its largest voltages have stopped moving."""
    names, table = read_raw(text)
    first, last = (worst(devices, {phase: node_voltages(names, table[index])}) for index in (0, -1))
    for kind in KINDS:
        moved = abs(last[kind][0] - first[kind][0])
        if moved > SETTLED_V:
            raise StressError(f"phase {phase} has not settled: the largest {kind.upper()} moved "
                              f"{moved * 1000:.0f} mV over the stored points")
    return node_voltages(names, table[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--phases", type=int, nargs="+", default=sorted(PHASES))
    parser.add_argument("--under", default="xdut.", help="instance path of the block under test")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        devices = thin_devices((folder / "stress_devices.txt").read_text(), args.under)
        phases = {phase: settled_phase(devices, phase, (folder / f"stress_phase_{phase}").read_text())
                  for phase in args.phases}
        found = worst(devices, phases)
    except (OSError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(f"stress: {len(devices)} thin-oxide transistors in {len(phases)} phases")
    for kind in KINDS:
        value, name, phase = found[kind]
        print(f"stress: largest {kind.upper()} {value:.3f} V at {name} in phase {phase} "
              f"({PHASES.get(phase, 'unnamed')})")
    for kind in KINDS:
        print(f"thin_{kind}_max_v = {found[kind][0]:.4f}")
    print(f"thin_max_v = {max(value for value, _, _ in found.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
