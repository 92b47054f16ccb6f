#!/usr/bin/env python3
"""Largest voltage between any two MOS terminals, per device group and per stage,
and the largest forward bias of the core's drain and source junctions per stage.

Reads the run's netlist and the waveforms that benches/stress.sp writes with
`write stress.raw`, and prints `name = value` lines for the sign-off tool.
"""

import argparse
import os
import re
import sys

import numpy as np

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = ("d", "g", "s", "b")
PAIRS = [(a, b) for i, a in enumerate(TERMINALS) for b in TERMINALS[i + 1:]]

# instance path, cell, group of each device by name prefix
GROUPS = [
    ("xdut.xpump.xcore", "cp_core", [("mn", "nmos"), ("mp", "pmos"), ("mc", "aux")]),
    ("xdut.xdischarge", "cp_discharge", [("m", "stack")]),
]


class StressError(Exception):
    pass


# raw file

def read_raw(path):
    """Return {vector name: array} from an ngspice raw file, binary or ASCII."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: header ends without data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1]
            break
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise StressError(f"{path}: header lacks variable or point count") from error
    if "complex" in header.get("flags", ""):
        raise StressError(f"{path}: complex data is not a transient")
    if len(names) != count or count < 2 or points < 2:
        raise StressError(f"{path}: {len(names)} of {count} variables, {points} points")

    if kind == "Binary":
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position) \
            if len(data) - position >= 8 * count * points else None
        if values is None:
            raise StressError(f"{path}: binary data is short")
        table = values.reshape(points, count)
    else:
        tokens = data[position:].split()
        table = np.empty((points, count))
        index = 0
        try:
            for point in range(points):
                if int(tokens[index]) != point:
                    raise StressError(f"{path}: point {point} out of order")
                index += 1
                for column in range(count):
                    table[point, column] = float(tokens[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise StressError(f"{path}: garbled values near point {point}") from error

    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: values that are not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


# netlist

def read_netlist(path, seen=None):
    """Return the logical lines of a SPICE file, following .include."""
    seen = seen or set()
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from error

    lines = []
    for text in raw:
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
            continue
        lines.append(text)

    expanded = []
    for line in lines:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = os.path.join(os.path.dirname(path), target)
            if os.path.exists(target):
                expanded.extend(read_netlist(target, seen))
            continue
        expanded.append(line)
    return expanded


def parse_subcircuits(lines):
    """Return ({name: (ports, instances)}, top instances); an instance is (name, nodes, cell)."""
    cells = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            fields = [word.lower() for word in re.sub(r"\s*=\s*", "=", line).split()]
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise StressError(f"instance line without nodes: {line}")
            instance = (keyword, positional[:-1], positional[-1])
            (cells[current][1] if current else top).append(instance)
    return cells, top


def find_instance(cells, top, path, cell):
    """Resolve an instance path to its cell's net map {local net: vector node name}."""
    parts = path.lower().split(".")
    instances = top
    mapping = {}
    for depth, part in enumerate(parts):
        match = [item for item in instances if item[0] == part]
        if not match:
            raise StressError(f"no instance {'.'.join(parts[:depth + 1])} in the netlist")
        name, nodes, child = match[0]
        if child not in cells:
            raise StressError(f"instance {name} of unknown cell {child}")
        ports, inner = cells[child]
        if len(ports) != len(nodes):
            raise StressError(f"instance {name} has {len(nodes)} nodes for {len(ports)} ports")
        prefix = ".".join(parts[:depth + 1])
        outer = dict(mapping)
        mapping = {port: outer.get(node, node) if depth else node for port, node in zip(ports, nodes)}
        for _, inner_nodes, _ in inner:
            for node in inner_nodes:
                if node not in mapping:
                    mapping[node] = f"{prefix}.{node}"
        instances = inner
    if child != cell.lower():
        raise StressError(f"{path} is a {child}, not a {cell}")
    return mapping, cells[child][1]


# an extracted core has its devices renumbered, so its nets name the group and the stage
RENUMBERED = re.compile(r"^\d+$")
CORE_NODE = re.compile(r"^(a|b|ca|cb)(\d+)$")


def core_group_by_nets(name, nodes, model):
    """Group and stage of a core MOS from its drain, gate and source nets."""
    drain, gate, source, _ = nodes
    stages = {int(match.group(2)) for match in map(CORE_NODE.match, (drain, gate, source)) if match}
    if len(stages) != 1:
        raise StressError(f"{name} fits no device group by its nets {drain} {gate} {source}")
    if model == "sg13_lv_nmos":
        group = "nmos"
    elif any(node.startswith(("ca", "cb")) and CORE_NODE.match(node) for node in (drain, source)):
        group = "aux"
    else:
        group = "pmos"
    return group, stages.pop()


def devices(cells, top, groups=GROUPS):
    """List (group, stage, name, {terminal: node}, model) for every MOS of the groups."""
    found = []
    for path, cell, prefixes in groups:
        mapping, instances = find_instance(cells, top, path, cell)
        for name, nodes, model in instances:
            if model not in MOS_MODELS:
                continue
            if len(nodes) != 4:
                raise StressError(f"{path}.{name} has {len(nodes)} terminals")
            bare = name[1:] if name.startswith("x") else name
            group = next((label for prefix, label in prefixes if bare.startswith(prefix)), None)
            if group is not None:
                digits = re.findall(r"(\d+)", bare)
                stage = int(digits[-1]) if group != "stack" and digits else None
            elif cell == "cp_core" and RENUMBERED.match(bare):
                group, stage = core_group_by_nets(f"{path}.{name}", nodes, model)
            else:
                raise StressError(f"{path}.{name} fits no device group")
            terminals = {terminal: mapping[node] for terminal, node in zip(TERMINALS, nodes)}
            found.append((group, stage, f"{path}.{name}", terminals, model))
    if not found:
        raise StressError("no MOS device found in the groups")
    return found


# stress

def node_voltage(waves, node):
    if node in ("0", "gnd"):
        return np.zeros_like(waves["time"])
    key = f"v({node})"
    if key not in waves:
        raise StressError(f"waveform {key} is missing")
    return waves[key]


def device_peak(waves, terminals):
    """Largest |V(x) - V(y)| over time and over the six terminal pairs."""
    best = (-1.0, None, None)
    for first, second in PAIRS:
        difference = np.abs(node_voltage(waves, terminals[first]) - node_voltage(waves, terminals[second]))
        index = int(np.argmax(difference))
        if difference[index] > best[0]:
            best = (float(difference[index]), first + second, float(waves["time"][index]))
    return best


def junction_forward(waves, terminals, model):
    """Largest forward bias of the drain and source junctions against the body."""
    body = node_voltage(waves, terminals["b"])
    sign = 1.0 if model == "sg13_lv_nmos" else -1.0
    return max(float(np.max(sign * (body - node_voltage(waves, terminals[side])))) for side in ("d", "s"))


def summarize(waves, found):
    """Return the overall, per-group and per-stage peaks, the worst device and the well forward bias per stage."""
    if "time" not in waves:
        raise StressError("waveforms have no time vector")
    groups, stages, forward = {}, {}, {}
    worst = (-1.0, "", "", 0.0)
    for group, stage, name, terminals, model in found:
        peak, pair, when = device_peak(waves, terminals)
        groups[group] = max(groups.get(group, 0.0), peak)
        if stage is not None:
            stages[stage] = max(stages.get(stage, 0.0), peak)
            forward[stage] = max(forward.get(stage, 0.0), junction_forward(waves, terminals, model))
        if peak > worst[0]:
            worst = (peak, name, pair, when)
    return worst, groups, stages, forward


def main(argv=None):
    parser = argparse.ArgumentParser()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--netlist", default=os.path.join(folder, "run.sp"))
    parser.add_argument("--raw", default=os.path.join(folder, "stress.raw"))
    arguments = parser.parse_args(argv)

    try:
        cells, top = parse_subcircuits(read_netlist(arguments.netlist))
        found = devices(cells, top)
        worst, groups, stages, forward = summarize(read_raw(arguments.raw), found)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(f"vmax_v = {worst[0]:.4f}")
    for group in sorted(groups):
        print(f"vmax_{group}_v = {groups[group]:.4f}")
    for stage in sorted(stages):
        print(f"vmax_stage{stage}_v = {stages[stage]:.4f}")
    for stage in sorted(forward):
        print(f"vfwd_stage{stage}_v = {forward[stage]:.4f}")
    if forward:
        print(f"vfwd_v = {max(forward.values()):.4f}")
    print(f"worst device {worst[1]}, terminals {worst[2]}, at {worst[3] * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
