import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_parallel  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases/extracted_fingers.spice"
HIERARCHY = Path(__file__).resolve().parent / "cases/hierarchy.spice"


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] == "X"]


def params(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def test_fingers_merge_with_mean_junctions():
    merged = instances(merge_parallel.merge(CASE.read_text()))
    nfets = [tokens for tokens in merged if tokens[5] == "sky130_fd_pr__nfet_01v8"]
    three = [tokens for tokens in nfets if params(tokens)["w"] == "4"]
    assert len(three) == 1
    tokens = three[0]
    assert tokens[1:5] == ["d", "g", "s", "b"]
    values = params(tokens)
    assert values["m"] == "3" and values["mult"] == "3"
    # drain areas 0.6, 0.9, 0.6 once the source-first fingers are turned round
    assert float(values["ad"]) == pytest.approx(0.7)
    assert float(values["as"]) == pytest.approx(0.3)
    assert float(values["ps"]) == pytest.approx(2.2)


def test_unequal_widths_and_other_models_stay_apart():
    merged = instances(merge_parallel.merge(CASE.read_text()))
    narrow = [tokens for tokens in merged if params(tokens).get("w") == "2"]
    assert len(narrow) == 1 and "m" not in params(narrow[0])
    pfets = [tokens for tokens in merged if tokens[5] == "sky130_fd_pr__pfet_01v8"]
    assert len(pfets) == 1 and "m" not in params(pfets[0])


def test_varactor_units_keep_their_own_mismatch():
    text = merge_parallel.merge(CASE.read_text())
    merged = instances(text)
    count_cell = merge_parallel.COUNT_CELL
    varactors = [tokens for tokens in merged if "sky130_fd_pr__cap_var_lvt" in tokens or count_cell in tokens]
    assert [tokens[:5] for tokens in varactors] == [["X5", "g", "w", "b", "sky130_fd_pr__cap_var_lvt"],
                                                    ["X5s", "g", "w", "b", count_cell]]
    gates, rest = (params(tokens) for tokens in varactors)
    # every gate in the vm=3 instance, the other two units' substrate terms and count apart
    assert gates == {"w": "1", "l": "0.18", "vm": "3"}
    assert rest == {"w": "1", "l": "0.18", "units": "2"}
    assert text.count(f".subckt {count_cell} ") == 1 and text.rstrip().endswith(f".ends {count_cell}")


def test_the_count_copies_are_the_schematics_own():
    schematic = (ROOT / "cells/band_bank.spice").read_text()
    start = schematic.index(".subckt varactor_count")
    end = schematic.index(".ends varactor_count") + len(".ends varactor_count")
    merged = merge_parallel.VARACTOR_COUNT.replace(merge_parallel.COUNT_CELL, "varactor_count")
    assert schematic[start:end].split() == merged.split()


def test_a_lone_varactor_needs_no_count_copies():
    text = merge_parallel.merge(".subckt cell g w b\nX0 g w b sky130_fd_pr__cap_var_lvt w=1 l=0.18\n.ends cell\n")
    assert "X0 g w b sky130_fd_pr__cap_var_lvt w=1 l=0.18" in text and merge_parallel.COUNT_CELL not in text


def test_mim_units_take_m_and_mult():
    merged = instances(merge_parallel.merge(CASE.read_text()))
    mims = {params(tokens)["w"]: params(tokens) for tokens in merged if tokens[3] == "sky130_fd_pr__cap_mim_m3_1"}
    assert mims["30"]["m"] == "2" and mims["30"]["mult"] == "2"
    assert "m" not in mims["7.4"] and "mult" not in mims["7.4"]


def test_resistors_and_capacitors_are_kept():
    text = merge_parallel.merge(CASE.read_text())
    assert sum(1 for tokens in instances(text) if "res_high_po" in tokens[4]) == 2
    assert "Cw0 d g 1.5e-15" in text and "Cw1 s b 2e-15" in text
    assert ".ends cell" in text.splitlines()


def test_numbers_with_scale_suffixes():
    assert merge_parallel.number("1.82468k") == pytest.approx(1824.68)
    assert merge_parallel.number("2.5MEG") == pytest.approx(2.5e6)
    assert merge_parallel.number("3m") == pytest.approx(3e-3)
    assert merge_parallel.number("0.29") == pytest.approx(0.29)
    assert merge_parallel.number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.number("{wu*0.29}")


def test_flattened_names_take_the_schematic_dots():
    instances = merge_parallel.schematic_instances(HIERARCHY)
    assert instances["top"] == {"xbank": "bank", "xpair": "pair"}
    assert merge_parallel.hierarchical("xbank_xseg1_gate", "top", instances) == "xbank.xseg1.gate"
    # the longer instance name wins over its prefix
    assert merge_parallel.hierarchical("xbank_xseg10_a", "top", instances) == "xbank.xseg10.a"
    assert merge_parallel.hierarchical("xbank_vmid", "top", instances) == "xbank.vmid"
    # nets of the top cell, and names that no instance starts, stay as they are
    assert merge_parallel.hierarchical("tail_c", "top", instances) == "tail_c"
    assert merge_parallel.hierarchical("net_12_165", "top", instances) == "net_12_165"


def test_renaming_keeps_ports_models_and_values():
    instances = merge_parallel.schematic_instances(HIERARCHY)
    text = ".subckt top x1 x2 vss\nX0 xbank_xseg1_a xbank_xseg1_gate xbank_xseg1_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    text += "Cw0 xbank_vmid x1 1e-15\n.ends top\n"
    renamed = merge_parallel.rename_nets(text, "top", instances)
    assert ".subckt top x1 x2 vss" in renamed
    assert "X0 xbank.xseg1.a xbank.xseg1.gate xbank.xseg1.b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in renamed
    assert "Cw0 xbank.vmid x1 1e-15" in renamed


def test_garbled_netlists_fail():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge("X0 d g s b nomodel w=1\n")
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(".subckt cell d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l\n.ends cell\n")
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(".subckt cell d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends cell\n")
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(".subckt cell g w b\nX0 g w b sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=4\n.ends cell\n")


# VARACTOR CELLS' OWN CAPACITANCE

OWN = {"model": "sky130_fd_pr__cap_var_lvt", "w": "1", "l": "0.18", "units": 4,
       "gate_well": 0.8e-15, "gate_substrate": 0.08e-15, "well_substrate": 0.4e-15}


def two_sides(units=2, gate_well="5e-15"):
    lines = [".subckt bank x1 x2 vm vss"]
    for side in ("x1", "x2"):
        lines += [f"X{side}{k} {side} vm vss sky130_fd_pr__cap_var_lvt w=1 l=0.18" for k in range(units)]
    lines += [f"C0 x1 vm {gate_well}", "C1 vm x2 3e-15", "C2 vss x1 1e-15", "C3 x2 vss 2e-15",
              "C4 vm vss 1e-15", "C5 x1 x2 0.5e-15", ".ends bank"]
    return "\n".join(lines) + "\n"


def capacitors(text):
    return {frozenset(tokens[1:3]): float(tokens[3]) for tokens in (line.split() for line in text.splitlines())
            if tokens and tokens[0].startswith("C")}


def test_each_side_gives_back_its_units_share():
    merged = capacitors(merge_parallel.merge(two_sides(), OWN))
    # half of the units are on each side: 0.4 fF gate to well, 0.04 fF gate to substrate
    assert merged[frozenset(("x1", "vm"))] == pytest.approx(4.6e-15)
    assert merged[frozenset(("x2", "vm"))] == pytest.approx(2.6e-15)
    assert merged[frozenset(("x1", "vss"))] == pytest.approx(0.96e-15)
    assert merged[frozenset(("x2", "vss"))] == pytest.approx(1.96e-15)
    # the shared well gives back the whole, and nothing else moves
    assert merged[frozenset(("vm", "vss"))] == pytest.approx(0.6e-15)
    assert merged[frozenset(("x1", "x2"))] == pytest.approx(0.5e-15)


def test_without_own_nothing_is_taken_out():
    merged = capacitors(merge_parallel.merge(two_sides()))
    assert merged[frozenset(("x1", "vm"))] == pytest.approx(5e-15)


def test_stale_or_foreign_own_capacitance_fails():
    with pytest.raises(merge_parallel.NetlistError, match="units"):
        merge_parallel.merge(two_sides(units=3), OWN)
    with pytest.raises(merge_parallel.NetlistError, match="less than"):
        merge_parallel.merge(two_sides(gate_well="0.3e-15"), OWN)
    with pytest.raises(merge_parallel.NetlistError, match="w=2"):
        merge_parallel.merge(two_sides(), dict(OWN, w="2"))
    without = "\n".join(line for line in two_sides().splitlines() if not line.startswith("C1 "))
    with pytest.raises(merge_parallel.NetlistError, match="no capacitor"):
        merge_parallel.merge(without, OWN)


def test_own_file_must_be_whole(tmp_path):
    path = tmp_path / "own.json"
    path.write_text(json.dumps(OWN))
    assert merge_parallel.read_own(path) == OWN
    path.write_text(json.dumps({key: value for key, value in OWN.items() if key != "gate_well"}))
    with pytest.raises(merge_parallel.NetlistError, match="gate_well"):
        merge_parallel.read_own(path)
    path.write_text(json.dumps(dict(OWN, gate_well=-1e-15)))
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.read_own(path)
    path.write_text("{not json")
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.read_own(path)
