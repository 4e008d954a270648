import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")

# the loop-gain probes split these nets of chg_top, and only the driving pin moves to the drive side
SPLITS = {
    "load_cc": "ga", "drive_cc": "ga",
    "load_eq": "eqout", "drive_eq": "eqout",
    "load_cv": "vcvl", "drive_cv": "vcvl",
}
DRIVERS = {"drive_cc": ("XISET", 5), "drive_eq": ("XEQ", 3), "drive_cv": ("XCV", 3)}
# the logic's reset state around chg_top, which is part of the bench and not of chg_top
BENCH_ONLY = {"logic_reset"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Instance lines of each subcircuit, by name, with its ports."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            cells[current] = {"ports": [word.lower() for word in words[2:]], "instances": []}
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("x"):
            cells[current]["instances"].append(words)
    return cells


def instance(words):
    """Name, nets, cell and parameters of one X line."""
    for index, word in enumerate(words[1:], start=1):
        if "=" in word:
            break
    else:
        index = len(words)
    cell_at = index - 1
    return words[0].upper(), [net.lower() for net in words[1:cell_at]], words[cell_at], tuple(words[index:])


def top_instances(top_text, core_text):
    """chg_top's instances with chg_core opened into its array and equaliser, on the bench's net names."""
    top = subcircuits(top_text)["chg_top"]
    core = subcircuits(core_text)["chg_core"]
    pins = {port: "0" if port == "gnd" else port for port in top["ports"]}
    result = {}
    for words in top["instances"]:
        name, nets, cell, params = instance(words)
        nets = [pins.get(net, net) for net in nets]
        if cell == "chg_core":
            inner = dict(zip(core["ports"], nets))
            for inner_words in core["instances"]:
                inner_name, inner_nets, inner_cell, inner_params = instance(inner_words)
                result[inner_name] = ([inner.get(net, net) for net in inner_nets], inner_cell, inner_params)
        else:
            result[name] = (nets, cell, params)
    return result


def bench_instances(bench_text):
    result = {}
    for line in logical_lines(bench_text):
        if line.split()[0].upper().startswith("X"):
            name, nets, cell, params = instance(line.split())
            if cell not in BENCH_ONLY:
                result[name] = (nets, cell, params)
    return result


def compare(top_text, core_text, bench_text):
    """Differences between the bench's wiring and chg_top's, the probe splits aside."""
    expected = top_instances(top_text, core_text)
    found = bench_instances(bench_text)
    problems = []
    for name in sorted(set(expected) | set(found)):
        if name not in found:
            problems.append(f"{name} is missing from the bench")
            continue
        if name not in expected:
            problems.append(f"{name} is not in chg_top")
            continue
        nets, cell, params = found[name]
        for position, net in enumerate(nets):
            if net in DRIVERS and DRIVERS[net] != (name, position):
                problems.append(f"{name} pin {position} sits on the drive side {net}")
        canonical = [SPLITS.get(net, net) for net in nets]
        if (canonical, cell, params) != expected[name]:
            problems.append(f"{name}: bench {canonical} {cell} {params}, chg_top {expected[name]}")
    for net, (name, position) in DRIVERS.items():
        if name in found and found[name][0][position] != net:
            problems.append(f"{name} pin {position} is not on the drive side {net}")
    return problems


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def test_stability_bench_wires_chg_top():
    assert compare(read("spice/chg_top.spice"), read("spice/chg_core.spice"), read("benches/stability.sp")) == []


def test_moved_instance_is_found():
    bench = read("benches/stability.sp").replace(
        "XCV vin bat vref drive_cv vpret vrcht ibcv en 0 chg_cv",
        "XCV vin bat vref drive_cv vpret vrcht ibcc en 0 chg_cv")
    problems = compare(read("spice/chg_top.spice"), read("spice/chg_core.spice"), bench)
    assert any(problem.startswith("XCV") for problem in problems)


def test_new_top_instance_is_found():
    top = read("spice/chg_top.spice").replace(
        ".ends chg_top", "XCVCTL vctl GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 mult=1\n.ends chg_top")
    problems = compare(top, read("spice/chg_core.spice"), read("benches/stability.sp"))
    assert problems == ["XCVCTL is missing from the bench"]


def test_changed_size_is_found():
    top = read("spice/chg_top.spice").replace("XCGA ga GND sky130_fd_pr__cap_mim_m3_1 w=7",
                                              "XCGA ga GND sky130_fd_pr__cap_mim_m3_1 w=9")
    assert any(problem.startswith("XCGA") for problem in compare(top, read("spice/chg_core.spice"),
                                                                  read("benches/stability.sp")))


def test_load_pin_on_drive_side_is_found():
    bench = read("benches/stability.sp").replace(
        "XRANGE vin vdd18 range en chg vleak vddok load_cc gb vhi 0 chg_range",
        "XRANGE vin vdd18 range en chg vleak vddok drive_cc gb vhi 0 chg_range")
    problems = compare(read("spice/chg_top.spice"), read("spice/chg_core.spice"), bench)
    assert any("drive side" in problem for problem in problems)


def test_unreadable_top_fails():
    with pytest.raises(KeyError):
        compare("* no subcircuit here\n", read("spice/chg_core.spice"), read("benches/stability.sp"))
