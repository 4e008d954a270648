import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")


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


def merge(lines):
    head, devices, rest = [], {}, []
    order = []
    inside = False
    for line in lines:
        text = line.strip()
        if text.lower().startswith(".subckt"):
            inside = True
            head.append(line.rstrip("\n"))
            continue
        if text.startswith("+"):
            raise ValueError("continuation lines are not read: %r" % text)
        if inside and text[:1].lower() == "x":
            name, nets, model, params = parse_device(text)
            mos = len(nets) == 4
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

    out = list(head)
    for key in order:
        group = devices[key]
        count = group["count"]
        params = {k: v for k, v in group["params"].items() if k not in AREAS}
        for area in AREAS:
            if area in group["params"]:
                params[area] = group["sums"][area] / count
        words = [group["name"]] + group["nets"] + [group["model"]]
        words += ["%s=%.6g" % (k, v) for k, v in params.items()]
        words += ["m=%d" % count, "mult=%d" % count]
        out.append(" ".join(words))
    out += rest
    return out, sum(devices[key]["count"] for key in order), len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_units.py EXTRACTED MERGED")
    with open(argv[1]) as handle:
        lines = handle.readlines()
    merged, before, after = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print("%s: %d devices merged into %d instances" % (argv[2], before, after))


if __name__ == "__main__":
    main(sys.argv)
