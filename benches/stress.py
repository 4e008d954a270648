#!/usr/bin/env python3
"""Worst gate-oxide voltage of every MOS device of the simulated netlist over a transient."""

import argparse
import os
import re
import sys

import numpy as np

from measure import MeasureError

# ratings by kit model
RATED_5V = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
RATED_18V = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")
PAIRS = (("gate-source", 1, 2), ("gate-drain", 1, 0), ("gate-bulk", 1, 3))


# netlist

def logical_lines(path):
    """Lines of a SPICE file with comments dropped and continuations joined, in lower case."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such netlist")
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].split(";")[0].rstrip().lower()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not joined:
                    raise MeasureError(f"{path}: continuation before any line")
                joined[-1] += " " + line[1:]
            else:
                joined.append(line.strip())
    return joined


def read_netlist(path):
    """Subcircuit bodies and top-level element lines of a deck and the files it includes.

    Absolute includes are the kit's model files. They are not read, and their devices are leaves."""
    subcircuits, top = {}, []
    _read_into(path, subcircuits, top, is_deck=True)
    return subcircuits, top


def _read_into(path, subcircuits, top, is_deck):
    lines = logical_lines(path)
    if is_deck:
        lines = lines[1:]
    current, in_control = None, False
    for line in lines:
        words = line.split()
        keyword = words[0]
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword in (".include", ".inc"):
            if len(words) < 2:
                raise MeasureError(f"{path}: .include without a file")
            name = words[1].strip("'\"")
            if not os.path.isabs(name):
                _read_into(os.path.join(os.path.dirname(path), name), subcircuits, top, False)
        elif keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{path}: .subckt {words[1]} inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    if current is not None:
        raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")


def _instance(words):
    """Nodes and model of an X line, parameters dropped."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MeasureError(f"cannot read instance '{' '.join(words)}'")
    return plain[:-1], plain[-1]


def mos_devices(subcircuits, top):
    """Every kit MOS device as (path, model, [drain, gate, source, bulk] node names)."""
    devices = []
    _walk(subcircuits, top, "", {}, devices, [])
    return devices


def _walk(subcircuits, elements, prefix, ports, devices, stack):
    def node(name):
        if name in ports:
            return ports[name]
        if name in GROUND:
            return "0"
        return prefix + name

    for words in elements:
        kind = words[0][0]
        if kind == "x":
            nodes, model = _instance(words)
            path = prefix + words[0]
            if model.startswith(KIT_PREFIX):
                if "fet" in model:
                    devices.append(_device(path, model, [node(name) for name in nodes]))
                continue
            if model not in subcircuits:
                raise MeasureError(f"{path}: no definition of subcircuit {model}")
            if model in stack:
                raise MeasureError(f"{path}: subcircuit {model} instantiates itself")
            names, body = subcircuits[model]
            if len(names) != len(nodes):
                raise MeasureError(f"{path}: {len(nodes)} nodes for the {len(names)} ports of {model}")
            inner = {port: node(name) for port, name in zip(names, nodes)}
            _walk(subcircuits, body, path + ".", inner, devices, stack + [model])
        elif kind == "m":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 5:
                raise MeasureError(f"cannot read MOS line '{' '.join(words)}'")
            devices.append(_device(prefix + words[0], plain[4], [node(name) for name in plain[:4]]))


def _device(path, model, nodes):
    if len(nodes) != 4:
        raise MeasureError(f"{path}: {model} has {len(nodes)} terminals, not 4")
    if RATED_5V.match(model):
        rating = "5v"
    elif RATED_18V.match(model):
        rating = "18v"
    else:
        raise MeasureError(f"{path}: no oxide rating known for {model}")
    return path, rating, nodes


# waveforms

def read_raw_header(path):
    """Variable names, point count and data offset of a binary ngspice raw file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        header = handle.read(1 << 20)
    marker = header.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    text = header[:marker].decode("ascii", errors="replace").splitlines()
    fields, names = {}, []
    for index, line in enumerate(text):
        if line.startswith("Variables:"):
            for entry in text[index + 1:]:
                parts = entry.split()
                if len(parts) < 3:
                    raise MeasureError(f"{path}: cannot read variable '{entry.strip()}'")
                names.append(parts[1].lower())
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, not a transient")
    if count != len(names) or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    offset = marker + len(b"Binary:\n")
    if os.path.getsize(path) < offset + 8 * count * points:
        raise MeasureError(f"{path}: shorter than its {points} points")
    return names, points, offset


def node_columns(names):
    """Column of each node voltage, by node name."""
    columns = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            columns[match.group(1)] = index
        elif not name.endswith("#branch") and not name.startswith("i("):
            # kit cells name inner nodes with a trailing # (a_27_47#), so only branch currents are dropped
            columns[name] = index
    return columns


def oxide_stress(raw_path, devices, chunk=4000):
    """Largest |Vgs|, |Vgd| and |Vgb| of each device over the run, with its time."""
    names, points, offset = read_raw_header(raw_path)
    if names[0] != "time":
        raise MeasureError(f"{raw_path}: first variable is {names[0]}, not time")
    columns = node_columns(names)
    missing = sorted({f"{path} ({node})" for path, _, nodes in devices for node in nodes
                      if node != "0" and node not in columns})
    if missing:
        raise MeasureError(f"terminal node not in the run: {', '.join(missing[:8])}"
                           + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    terminals = np.array([[columns.get(node, -1) for node in nodes] for _, _, nodes in devices])

    data = np.memmap(raw_path, dtype="<f8", mode="r", offset=offset, shape=(points, len(names)))
    worst = np.full((len(devices), len(PAIRS)), -1.0)
    when = np.zeros((len(devices), len(PAIRS)))
    last_time = None
    for start in range(0, points, chunk):
        block = np.asarray(data[start:start + chunk])
        if not np.all(np.isfinite(block)):
            raise MeasureError(f"{raw_path}: non-finite value")
        time = block[:, 0]
        if np.any(np.diff(time) < 0) or last_time is not None and time[0] < last_time:
            raise MeasureError(f"{raw_path}: time runs backwards")
        last_time = time[-1]
        padded = np.concatenate([block, np.zeros((len(block), 1))], axis=1)
        volts = padded[:, terminals]
        for column, (_, first, second) in enumerate(PAIRS):
            difference = np.abs(volts[:, :, first] - volts[:, :, second])
            peak = np.argmax(difference, axis=0)
            value = difference[peak, np.arange(len(devices))]
            better = value > worst[:, column]
            worst[better, column] = value[better]
            when[better, column] = time[peak[better]]
    return worst, when, np.asarray(data[:, 0]), columns, data


def worst_of(devices, worst, when, rating):
    """Worst device and pair of one rating as (value, path, pair, time)."""
    picked = [index for index, device in enumerate(devices) if device[1] == rating]
    if not picked:
        return None
    best = None
    for index in picked:
        for column, (pair, _, _) in enumerate(PAIRS):
            if best is None or worst[index, column] > best[0]:
                best = (float(worst[index, column]), devices[index][0], pair, float(when[index, column]))
    return best


def stress(folder):
    deck = os.path.join(folder, "run.sp")
    devices = mos_devices(*read_netlist(deck))
    if not devices:
        raise MeasureError(f"{deck}: no MOS device")
    raw_path = os.path.join(folder, "stress.raw")
    worst, when, time, columns, data = oxide_stress(raw_path, devices)

    # the run must reach past the input cut, so a transient that stopped early fails
    if "vin" not in columns:
        raise MeasureError(f"{raw_path}: no input node vin")
    vin = np.asarray(data[:, columns["vin"]])
    if np.max(vin) < 3.0 or vin[-1] > 1.0:
        raise MeasureError(f"the input runs from {vin[0]:.2f} V to {vin[-1]:.2f} V: no input cut in the run")

    figures, lines = {}, []
    for rating, figure, label in (("5v", "max_oxide_v", "g5v0d10v5"), ("18v", "max_oxide_18_v", "1.8 V")):
        found = worst_of(devices, worst, when, rating)
        if found is None:
            raise MeasureError(f"no {label} device in {deck}")
        value, path, pair, moment = found
        figures[figure] = value
        count = sum(device[1] == rating for device in devices)
        lines.append(f"worst {label} device of {count}: {path} {pair} {value:.3f} V "
                     f"at {1e6 * moment:.3f} us")
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        print("stress: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    try:
        figures, lines = stress(arguments.dir)
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
