#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one instance each, and name its
inner nets as the schematic's hierarchy does."""

import argparse
import json
import re
import sys
from collections import OrderedDict
from pathlib import Path

# Magic writes every finger and every unit as its own instance; simulated so, the core
# takes several times longer. Fingers of one device have the same nets, model, width
# and length, and are exactly m copies of one finger with the mean junction areas.
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_")
VARACTOR = re.compile(r"^sky130_fd_pr__cap_var")
MERGED = re.compile(r"^sky130_fd_pr__([np]fet_|cap_var|cap_mim_)")

# The varactor units that carry only the substrate terms and the unit count, as
# varactor_count in cells/band_bank.spice, whose comment gives the reason for their
# mismatch switch. The name differs because some benches load both, and ngspice keeps
# the first of two definitions under one name.
COUNT_CELL = "extracted_varactor_count"
VARACTOR_COUNT = f""".subckt {COUNT_CELL} gate well sub w=1 l=0.18 units=1 MC_MM_SWITCH=0
xunits gate well sub sky130_fd_pr__cap_var_lvt w={{w}} l={{l}} m={{units}} vm=1e-6
.ends {COUNT_CELL}"""
JUNCTIONS = ("ad", "as", "pd", "ps")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix: 1.82468k is 1824.68."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines kept as they are."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise NetlistError(f"continuation without a line to continue: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_instance(line):
    """Name, nets, model and parameters of an X line."""
    tokens = line.split()
    try:
        model_index = next(k for k, token in enumerate(tokens) if token.startswith("sky130_fd_pr__"))
    except StopIteration:
        raise NetlistError(f"no kit model on {line!r}") from None
    params = OrderedDict()
    for token in tokens[model_index + 1:]:
        if "=" not in token:
            raise NetlistError(f"parameter without a value on {line!r}: {token}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return tokens[0], tokens[1:model_index], tokens[model_index], params


def merge_key(nets, model, params):
    """Group key and the instance's nets and parameters, a MOSFET's drain and source in order."""
    nets, params = list(nets), OrderedDict(params)
    if MOSFET.match(model) and nets[0] > nets[2]:
        nets[0], nets[2] = nets[2], nets[0]
        for a, b in (("ad", "as"), ("pd", "ps")):
            if a in params or b in params:
                params[a], params[b] = params.get(b, "0"), params.get(a, "0")
    if "m" in params or "mult" in params or "vm" in params:
        raise NetlistError(f"{model} already carries a multiplier")
    rest = tuple((key, value) for key, value in params.items() if key not in JUNCTIONS)
    return (model, tuple(nets), rest), nets, params


def merge(text, own=None):
    """The netlist with parallel equal instances merged; everything else unchanged but the
    varactor cells' own capacitance, which is taken out when own gives it."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = OrderedDict()
    out = []
    for line in lines:
        if line[:1].upper() == "X":
            name, nets, model, params = parse_instance(line)
            if MERGED.match(model):
                key, nets, params = merge_key(nets, model, params)
                if key not in groups:
                    groups[key] = {"name": name, "nets": nets, "model": model, "params": [], "at": len(out)}
                    out.append(None)
                groups[key]["params"].append(params)
                continue
        out.append(line)
    if own is not None:
        take_out(out, groups, own)
    for group in groups.values():
        out[group["at"]] = instance_line(group)
    if any(VARACTOR.match(group["model"]) and len(group["params"]) > 1 for group in groups.values()):
        out += ["", VARACTOR_COUNT]
    return "\n".join(out) + "\n"


# VARACTOR CELLS
# Magic counts the capacitance among the shapes of each varactor cell (poly heads and gate
# ends over the well, gate contacts, the cell's own met1), which the kit's model already
# holds in its per-device terms. own is that capacitance, extracted from the cells alone
# as placed (layout/varactor_cells.py); each merged group gives back its share by units.
def take_out(lines, groups, own):
    varactors = [group for group in groups.values() if VARACTOR.match(group["model"])]
    for group in varactors:
        first = group["params"][0]
        if (group["model"], first.get("w"), first.get("l")) != (own["model"], own["w"], own["l"]):
            raise NetlistError(f"{group['name']} is {group['model']} w={first.get('w')} l={first.get('l')}, "
                               f"but the cells' own capacitance is of {own['model']} w={own['w']} l={own['l']}")
    units = sum(len(group["params"]) for group in varactors)
    if units != own["units"]:
        raise NetlistError(f"{units} varactor units in the netlist, {own['units']} in the cells' own capacitance")

    owed = {}
    for group in varactors:
        gate, well, substrate = group["nets"]
        share = len(group["params"]) / units
        for pair, key in (((gate, well), "gate_well"), ((gate, substrate), "gate_substrate"),
                          ((well, substrate), "well_substrate")):
            owed[frozenset(pair)] = owed.get(frozenset(pair), 0.0) + share * own[key]

    found = {}
    for index, line in enumerate(lines):
        tokens = line.split() if line else []
        if tokens and tokens[0][:1].upper() == "C" and frozenset(tokens[1:3]) in owed:
            if frozenset(tokens[1:3]) in found:
                raise NetlistError(f"two capacitors between {tokens[1]} and {tokens[2]}")
            found[frozenset(tokens[1:3])] = index
    for pair, amount in owed.items():
        if amount == 0:
            continue
        if pair not in found:
            raise NetlistError(f"no capacitor between {' and '.join(sorted(pair))} to take {amount:.4g} F from")
        tokens = lines[found[pair]].split()
        left = number(tokens[3]) - amount
        if left < 0:
            raise NetlistError(f"{' and '.join(sorted(pair))} carry {tokens[3]}, less than the cells' own {amount:.4g} F")
        lines[found[pair]] = " ".join(tokens[:3] + [f"{left:.6g}"] + tokens[4:])


def schematic_instances(path):
    """Subcircuit instances of a schematic and the files it includes: {subckt: {instance: subckt}}."""
    defined, current = {}, None
    for line in logical_lines(read_with_includes(Path(path))):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = defined.setdefault(tokens[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [token for token in tokens[1:] if "=" not in token]
            current.append((tokens[0], plain[-1]))
    return {name: {inst: sub for inst, sub in items if sub in defined} for name, items in defined.items()}


def read_with_includes(path):
    lines = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".include":
            lines.append(read_with_includes(path.parent / tokens[1].strip("'\"")))
        else:
            lines.append(line)
    return "\n".join(lines)


def hierarchical(net, subckt, instances):
    """A flattened net name, x1_n, written with the schematic's dots, x1.n."""
    for instance in sorted(instances.get(subckt, {}), key=len, reverse=True):
        if net.startswith(instance + "_"):
            rest = net[len(instance) + 1:]
            return f"{instance}.{hierarchical(rest, instances[subckt][instance], instances)}"
    return net


def rename_nets(text, top, instances):
    """Inner nets of the top subcircuit renamed so that benches probe them as in the schematic."""
    out = []
    for line in text.splitlines():
        tokens = line.split()
        if line[:1].upper() in ("X", "C", "R") and tokens:
            renamed = [tokens[0]]
            for token in tokens[1:]:
                if "=" in token or token.startswith("sky130_fd_pr__"):
                    renamed.append(token)
                else:
                    renamed.append(hierarchical(token, top, instances))
            line = " ".join(renamed)
        out.append(line)
    return "\n".join(out) + "\n"


def instance_line(group):
    """The merged group as SPICE, with its mismatch scaled to the number of copies."""
    count = len(group["params"])
    first = group["params"][0]
    fields = []
    for key in first:
        if key in JUNCTIONS:
            mean = sum(number(params.get(key, "0")) for params in group["params"]) / count
            fields.append(f"{key}={mean:.6g}")
        else:
            fields.append(f"{key}={first[key]}")
    head = [group["name"], *group["nets"], group["model"]]
    if count == 1:
        return " ".join(head + fields)

    # The kit scales a varactor's mismatch and gate capacitance by vm, and m copies would
    # share one draw. vm=N carries every unit's gate with its mismatch averaged, and
    # varactor_count the other units' substrate terms and the count that LVS sums.
    if VARACTOR.match(group["model"]):
        size = [field for field in fields if field.split("=")[0] in ("w", "l")]
        return "\n".join([" ".join(head + fields + [f"vm={count}"]),
                          " ".join([group["name"] + "s", *group["nets"], COUNT_CELL, *size, f"units={count - 1}"])])
    fields.append(f"m={count}")
    if MOSFET.match(group["model"]) or MIM.match(group["model"]):
        fields.append(f"mult={count}")
    return " ".join(head + fields)


def read_own(path):
    try:
        own = json.loads(Path(path).read_text())
    except ValueError as error:
        raise NetlistError(f"{path}: {error}") from None
    keys = ("model", "w", "l", "units", "gate_well", "gate_substrate", "well_substrate")
    missing = [key for key in keys if key not in own]
    if missing:
        raise NetlistError(f"{path} lacks {', '.join(missing)}")
    if not isinstance(own["units"], int) or own["units"] < 1:
        raise NetlistError(f"{path}: units must be a positive count")
    for key in keys[4:]:
        if not isinstance(own[key], (int, float)) or not own[key] >= 0:
            raise NetlistError(f"{path}: {key} must be a capacitance of at least 0")
    return own


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--schematic", type=Path, help="rename inner nets after this schematic's hierarchy")
    parser.add_argument("--own", type=Path, help="varactor cells' own capacitance to take out (layout/varactor_cells.py)")
    arguments = parser.parse_args()
    for path in (arguments.source, arguments.schematic, arguments.own):
        if path is not None and not path.exists():
            sys.exit(f"merge_parallel: {path} is missing")
    try:
        own = read_own(arguments.own) if arguments.own else None
        text = merge(arguments.source.read_text(), own)
        if arguments.schematic:
            top = next(line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt"))
            text = rename_nets(text, top, schematic_instances(arguments.schematic))
    except NetlistError as error:
        sys.exit(f"merge_parallel: {arguments.source}: {error}")
    arguments.target.write_text(text)
    before = sum(1 for line in logical_lines(arguments.source.read_text()) if line[:1].upper() == "X")
    after = sum(1 for line in text.splitlines() if line[:1].upper() == "X")
    print(f"merge_parallel: {before} instances into {after} in {arguments.target}")


if __name__ == "__main__":
    main()
