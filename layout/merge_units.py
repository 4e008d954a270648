import collections
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import diffusion  # noqa: E402

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")

# devices in this well get sa and sb from the layout
WELL = "VHI"


def value_of(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError("not a number: %r" % text)
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_device(line):
    tokens = line.split()
    first = next((i for i, token in enumerate(tokens) if "=" in token), None)
    if first is None or first < 3:
        raise ValueError("device line without a model and parameters: %r" % line)
    model = tokens[first - 1]
    nets = tokens[1:first - 1]
    params = {}
    for token in tokens[first:]:
        key, _, text = token.partition("=")
        if not key or not text:
            raise ValueError("garbled parameter %r in %r" % (token, line))
        params[key.lower()] = value_of(text)
    if "w" not in params or "l" not in params:
        raise ValueError("device line without w and l: %r" % line)
    if "m" in params or "mult" in params:
        raise ValueError("device line already multiplied: %r" % line)
    return tokens[0], nets, model, params


# A drawn gate and an extracted device are paired by their class: gate net, source and drain
# nets, well, w and l, with every net that is not a port written as "?". Within a class the
# layout gives how many gates have each (sa, sb), and Magic how many devices there are.
def layout_classes(gates, well):
    classes = collections.defaultdict(collections.Counter)
    for gate in gates:
        if gate.bulk != well:
            continue
        ends = tuple(sorted(net or "?" for net in gate.ends))
        key = (gate.gate or "?", ends, gate.bulk, round(gate.w, 3), round(gate.l, 3))
        # the stress term 1/(sa+l/2) + 1/(sb+l/2) is the same for a unit and its mirror image
        classes[key][tuple(sorted((gate.sa, gate.sb)))] += 1
    return classes


def extracted_class(nets, params, ports):
    named = [net if net in ports else "?" for net in nets]
    ends = tuple(sorted((named[0], named[2])))
    return (named[1], ends, named[3], round(params["w"], 3), round(params["l"], 3))


def merge(lines, gates=(), well=WELL):
    head, devices, rest = [], {}, []
    order = []
    ports = set()
    found = collections.Counter()
    classes = {}
    inside = False
    for line in lines:
        text = line.strip()
        if text.lower().startswith(".subckt"):
            inside = True
            ports = set(text.split()[2:])
            head.append(line.rstrip("\n"))
            continue
        if text.startswith("+"):
            raise ValueError("continuation lines are not read: %r" % text)
        if inside and text[:1].lower() == "x":
            name, nets, model, params = parse_device(text)
            mos = len(nets) == 4
            if "sa" in params or "sb" in params:
                raise ValueError("device line already carries sa or sb: %r" % text)
            fixed = tuple(sorted((k, v) for k, v in params.items() if k not in AREAS))
            if mos:
                ends = tuple(sorted((nets[0], nets[2])))
                key = (model, ends, nets[1], nets[3], fixed)
            else:
                key = (model, tuple(nets), fixed)
            if key not in devices:
                devices[key] = {"name": name, "nets": nets, "model": model, "params": dict(params),
                                "count": 0, "sums": dict.fromkeys(AREAS, 0.0)}
                order.append(key)
            group = devices[key]
            swapped = mos and nets[0] != group["nets"][0]
            for area in AREAS:
                if area in params:
                    source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area] if swapped else area
                    group["sums"][source] += params[area]
            group["count"] += 1
            if mos and nets[3] == well:
                drawn = extracted_class(nets, params, ports)
                found[drawn] += 1
                if classes.setdefault(drawn, key) != key:
                    raise ValueError("devices %s and %s fall in one drawn class %s" % (
                        devices[classes[drawn]]["name"], name, drawn))
            continue
        if not inside:
            head.append(line.rstrip("\n"))
        else:
            rest.append(line.rstrip("\n"))
    if not head or not any(text.lower().startswith(".subckt") for text in head):
        raise ValueError("no .subckt in the netlist")
    if not any(text.strip().lower().startswith(".ends") for text in rest):
        raise ValueError("no .ends in the netlist")
    if not order:
        raise ValueError("no devices in the netlist")

    # every class of the well must hold as many gates in the layout as devices in the extraction
    drawn_classes = layout_classes(gates, well)
    for drawn in sorted(set(found) | set(drawn_classes)):
        counted = sum(drawn_classes[drawn].values()) if drawn in drawn_classes else 0
        if counted != found[drawn]:
            raise ValueError("class %s: %d gates in the layout, %d devices in the extraction" % (
                drawn, counted, found[drawn]))
    lengths = {key: drawn_classes[drawn] for drawn, key in classes.items()}

    out = list(head)
    for key in order:
        group = devices[key]
        count = group["count"]
        params = {k: v for k, v in group["params"].items() if k not in AREAS}
        for area in AREAS:
            if area in group["params"]:
                params[area] = group["sums"][area] / count
        # Magic does not say which device sits where, so each (sa, sb) share of a class takes the
        # junction areas averaged over the whole class.
        shares = sorted(lengths[key].items()) if key in lengths else [(None, count)]
        # a device with all four terminals on one net carries nothing, so its shares are written
        # as one instance at their mean stress, which saves the simulator a device a column
        if len(set(group["nets"])) == 1 and shares[0][0] is not None:
            inverse = sum(share * (1 / (ends[0] + params["l"] / 2) + 1 / (ends[1] + params["l"] / 2))
                          for ends, share in shares) / count
            mean = 2 / inverse - params["l"] / 2
            shares = [((mean, mean), count)]
        for number, (ends, share) in enumerate(shares):
            words = [group["name"] + ("_%d" % number if number else "")] + group["nets"] + [group["model"]]
            words += ["%s=%.6g" % (k, v) for k, v in params.items()]
            if ends is not None:
                words += ["sa=%.6g" % ends[0], "sb=%.6g" % ends[1]]
            words += ["m=%d" % share, "mult=%d" % share]
            out.append(" ".join(words))
    for line in out:
        words = line.split()
        if line[:1].lower() == "x" and len(words) > 4 and words[4] == well and words[5].startswith("sky130"):
            if not ("sa=" in line and "sb=" in line):
                raise ValueError("device in the well left without sa and sb: %r" % line)
    out += rest
    return out, sum(devices[key]["count"] for key in order), len(out) - len(head) - len(rest)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: merge_units.py EXTRACTED GDS MERGED")
    with open(argv[1]) as handle:
        lines = handle.readlines()
    gates = diffusion.measure(argv[2])
    merged, before, after = merge(lines, gates)
    with open(argv[3], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print("%s: %d devices merged into %d instances, sa and sb of %d gates in %s" % (
        argv[3], before, after, sum(gate.bulk == WELL for gate in gates), WELL))


if __name__ == "__main__":
    main(sys.argv)
