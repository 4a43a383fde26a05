# ==============================================================================
# netlist.py  Device count of a flattened SPICE hierarchy
# ==============================================================================

import re

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def read_subckts(paths):
    subckts = {}
    current = None
    for path in paths:
        lines = []
        with open(path) as handle:
            for raw in handle:
                raw = raw.split("$")[0].split(";")[0].rstrip()
                if raw.startswith("+") and lines:
                    lines[-1] += " " + raw[1:]
                else:
                    lines.append(raw)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subckts[current] = []
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                model = [w for w in words[1:] if "=" not in w][-1].lower()
                subckts[current].append(model)
    return subckts


def count(paths, top, kinds=TRANSISTORS):
    subckts = read_subckts(paths)
    if top not in subckts:
        raise KeyError(f"no subcircuit {top}")
    memo = {}

    def walk(name):
        if name in memo:
            return memo[name]
        total = 0
        for model in subckts[name]:
            if model in kinds:
                total += 1
            elif model in subckts:
                total += walk(model)
            elif not re.match(r"(cap_|rppd|rhigh|rsil)", model):
                raise KeyError(f"{name} instantiates unknown {model}")
        memo[name] = total
        return total

    return walk(top)
