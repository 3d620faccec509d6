import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_parallel  # noqa: E402

MODEL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_lvt.model.spice"
# the corner values that the model file lists in its comments, and contact resistances
KIT_PARAMS = (".param cnwvc_tox=41.6503 cnwvc_cdepmult=1 cnwvc_cintmult=1 cnwvc_vt1=0.3333 cnwvc_vt2=0.2380952"
              " cnwvc_vtr=0.16 cnwvc_dwc=0 cnwvc_dlc=0 cnwvc_dld=0 rp1=48.2 rcp1=150 rnw=1800 rcn=182")


def schematic_cell():
    text = (ROOT / "cells/band_bank.spice").read_text()
    return text[text.index(".subckt varactor_count"):text.index(".ends varactor_count") + len(".ends varactor_count")]


def capacitance(tmp_path, cell, name, seed, twice=False):
    """Gate capacitance in aF of 239 count copies at 4 GHz with the kit's mismatch on."""
    deck = "\n".join([
        "count copies", f".include {MODEL}", ".param MC_MM_SWITCH=1", KIT_PARAMS,
        f".option seed={seed}", cell, cell if twice else "",
        "vg g 0 dc 1.8 ac 1", "vw w 0 0.9", f"xc g w 0 {name} w=1 l=0.18 units=239",
        ".control", "ac lin 1 4g 4g", "let c = imag(i(vw))/(2*pi*4e9)*1e18", 'echo "aF $&c"', ".endc", ".end", ""])
    (tmp_path / "deck.spice").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^aF (\S+)", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found[1])


@pytest.mark.parametrize("source", ["schematic", "merge"])
def test_count_copies_take_no_mismatch_draw(tmp_path, source):
    cell, name = ((schematic_cell(), "varactor_count") if source == "schematic"
                  else (merge_parallel.VARACTOR_COUNT, merge_parallel.COUNT_CELL))
    values = [capacitance(tmp_path, cell, name, seed, twice=seed == 2) for seed in (1, 2, 3)]
    # a millionth of 239 unit gates, whatever the seed
    assert values == pytest.approx([0.56] * 3, rel=0.05)


def test_without_the_switch_the_copies_draw_their_mismatch(tmp_path):
    cell = schematic_cell().replace(" MC_MM_SWITCH=0", "")
    values = [capacitance(tmp_path, cell, "varactor_count", seed) for seed in (1, 2, 3)]
    assert max(values) - min(values) > 0.5
