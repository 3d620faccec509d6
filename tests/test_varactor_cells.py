import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402
import varactor_cells  # noqa: E402

# two columns of units on one gate net each, their well, and Magic's substrate
NETLIST = """* NGSPICE file created from units.ext - technology: sky130A

.subckt units
X0 a_1# w_2# VSUBS sky130_fd_pr__cap_var_lvt w=1 l=0.18
X1 a_1# w_2# VSUBS sky130_fd_pr__cap_var_lvt w=1 l=0.18
X2 a_3# w_2# VSUBS sky130_fd_pr__cap_var_lvt w=1 l=0.18
C0 a_1# w_2# 0.3f
C1 w_2# a_3# 0.2f
C2 a_1# a_3# 0.05f
C3 a_3# VSUBS 0.01f $ **FLOATING
C4 w_2# VSUBS 0.5f $ **FLOATING
.ends
"""


def test_capacitance_is_classed_by_the_terminals_on_each_net():
    own = varactor_cells.own_capacitance(NETLIST)
    assert (own["model"], own["w"], own["l"], own["units"]) == ("sky130_fd_pr__cap_var_lvt", "1", "0.18", 3)
    assert own["gate_well"] == pytest.approx(0.5e-15)
    assert own["gate_substrate"] == pytest.approx(0.01e-15)
    assert own["well_substrate"] == pytest.approx(0.5e-15)


def test_garbled_netlists_fail():
    for bad in (NETLIST.replace("C0 a_1# w_2# 0.3f", "C0 a_1# n_9# 0.3f"),
                NETLIST.replace("X2 a_3# w_2# VSUBS sky130_fd_pr__cap_var_lvt w=1", "X2 a_3# w_2# VSUBS sky130_fd_pr__cap_var_lvt w=2"),
                NETLIST.replace("X1 a_1# w_2# VSUBS sky130_fd_pr__cap_var_lvt", "X1 a_1# w_2# VSUBS sky130_fd_pr__nfet_01v8"),
                NETLIST.replace("X1 a_1# w_2# VSUBS", "X1 w_2# a_1# VSUBS"),
                "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X")),
                NETLIST.replace("0.3f", "")):
        with pytest.raises((varactor_cells.UnitsError, varactor_cells.merge_parallel.NetlistError)):
            varactor_cells.own_capacitance(bad)


def test_a_lone_unit_under_the_projects_metal(tmp_path):
    """The kit's unit alone gives about 0.21 fF from gate to well in Magic. A met1 plate
    of the parent's own over it and a mirrored copy in a subcell must not count."""
    unit = kit.device("cap_var_lvt", w=1, l=0.18, nf=1, guard=0)
    inner = gdstk.Cell("inner")
    inner.add(gdstk.Reference(unit, (20, 0), rotation=3.141592653589793, x_reflection=True))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(unit), gdstk.Reference(inner))
    kit.rect(top, kit.MET1, -3, -3, 3, 3)
    library = gdstk.Library()
    kit.add_cells(library, top)
    library.write_gds(str(tmp_path / "top.gds"))

    cell = varactor_cells.units_layout(tmp_path / "top.gds", "top")
    assert not [polygon for polygon in cell.polygons if polygon.area() > 30]
    own = varactor_cells.own_capacitance(varactor_cells.extract(cell, tmp_path))
    assert own["units"] == 2
    assert own["gate_well"] / 2 == pytest.approx(0.21e-15, rel=0.1)


def test_a_layout_without_varactors_fails(tmp_path):
    top = gdstk.Cell("top")
    kit.rect(top, kit.MET1, 0, 0, 1, 1)
    library = gdstk.Library()
    library.add(top)
    library.write_gds(str(tmp_path / "top.gds"))
    with pytest.raises(varactor_cells.UnitsError):
        varactor_cells.units_layout(tmp_path / "top.gds", "top")
    with pytest.raises(varactor_cells.UnitsError):
        varactor_cells.units_layout(tmp_path / "top.gds", "other")
