import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl/lo_cal.sv"
VVP = ROOT / "build/rtl/lo_cal.vvp"
DECK = ROOT / "tests/cases/lo_cal_cosim.spice"

VDD = 1.8
STOP = 6800e-9
NS = 1e-9

# Plain searches: window start, band, threshold, code, fail, cycles from en to done
SEARCHES = {
    "plain": (0, 3, 16, 16, 0, 39),
    "lsb": (500, 0, 1, 1, 0, 39),
    "zero": (1000, 7, 0, 0, 1, 39),
    "never": (1500, 6, 32, 31, 1, 45),
    "top": (2000, 1, 31, 31, 0, 45),
    "below": (2500, 2, 15, 15, 0, 39),
}

# ngspice goes on after these, so the log is read for them
ERRORS = re.compile(r"(?im)^.*\b(error|unable to open|mismatched xspice|can't find|no such)\b.*$")


def therm_of(band):
    return "".join("1" if k < 7 - band else "0" for k in range(6, -1, -1))


# RUNNING THE DECK
def build_vvp():
    if VVP.exists() and VVP.stat().st_mtime >= SOURCE.stat().st_mtime:
        return
    VVP.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(VVP.relative_to(ROOT)), str(SOURCE.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"iverilog failed:\n{result.stderr}"


def expand(path):
    """The deck with $ROOT filled in and the project's own .include files read in."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        lines.append(expand(Path(match[1])) if match and Path(match[1]).is_relative_to(ROOT) else line)
    return "\n".join(lines)


def link_models(text, folder):
    """ngspice lowers the case of a sim_args path, so Icarus reads a link in the run folder."""

    def link(match):
        place = folder / Path(match[2]).name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}"

    return re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)', link, text)


@pytest.fixture(scope="module")
def wave():
    build_vvp()
    folder = Path(os.environ.get("LO_CAL_RUN_DIR") or tempfile.mkdtemp(prefix="lo_cal_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lo_cal_cosim.txt").unlink(missing_ok=True)
    (folder / "deck.spice").write_text(link_models(expand(DECK), folder))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{log[-2000:]}"
    errors = [match[0] for match in ERRORS.finditer(log)]
    assert not errors, "ngspice reported:\n" + "\n".join(errors)
    return Wave(folder / "lo_cal_cosim.txt")


class Wave:
    def __init__(self, path):
        assert path.exists(), "ngspice wrote no waveform"
        with open(path) as handle:
            names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in handle.readline().split()]
        data = np.loadtxt(path, skiprows=1)
        self.time = data[:, 0]
        self.nodes = {name: data[:, k] for k, name in enumerate(names) if k}
        assert self.time[-1] >= STOP * 0.999, f"run ended at {self.time[-1]:.3e} s"

    def at(self, node, time):
        return np.interp(time, self.time, self.nodes[node])

    def high(self, node, time):
        return bool(self.at(node, time) > VDD / 2)

    def crossings(self, node, rising=True, start=0.0, stop=STOP):
        v = self.nodes[node] - VDD / 2
        before, after = v[:-1], v[1:]
        edge = (before < 0) & (after >= 0) if rising else (before >= 0) & (after < 0)
        k = np.nonzero(edge)[0]
        times = self.time[k] - before[k] / (after[k] - before[k]) * (self.time[k + 1] - self.time[k])
        return times[(times > start) & (times < stop)]

    def code(self, time):
        return sum(self.high(f"code{bit}", time) << bit for bit in range(5))

    def therm(self, time):
        return "".join("1" if self.high(f"therm{k}", time) else "0" for k in range(6, -1, -1))

    def cycles(self, start, end):
        """Rising clk edges after start, up to the one that raised done."""
        return len(self.crossings("clk", True, start, end))

    def done_after(self, time, stop):
        rises = self.crossings("done", True, time, stop)
        assert len(rises) == 1, f"done rose {len(rises)} times in {time / NS:.0f} to {stop / NS:.0f} ns"
        return rises[0]


# PLAIN SEARCHES
@pytest.mark.parametrize("name", SEARCHES)
def test_search(wave, name):
    start, band, threshold, code, fail, cycles = SEARCHES[name]
    begin, end = start * NS, (start + 490) * NS
    en_rise = wave.crossings("en", True, begin, end)[0]
    done = wave.done_after(begin, end)
    settled = done + 5 * NS
    assert wave.code(settled) == code, f"threshold {threshold}"
    assert wave.high("fail", settled) == bool(fail)
    assert wave.cycles(en_rise, done) == cycles
    assert wave.therm(settled) == therm_of(band)

    # one comparator firing and one detector reset per trial
    trials = 6 if code == 31 else 5
    assert len(wave.crossings("cmp_en", True, begin, end)) == trials
    rises = wave.crossings("det_rst", True, begin, end)
    falls = wave.crossings("det_rst", False, begin, end)
    assert len(rises) == trials and len(falls) == trials
    assert np.allclose(falls - rises, 10 * NS, atol=0.1 * NS)


def test_code_changes_only_before_done(wave):
    start = SEARCHES["plain"][0] * NS
    done = wave.done_after(start, start + 480 * NS)
    for bit in range(5):
        assert len(wave.crossings(f"code{bit}", True, done - 9 * NS, done + 60 * NS)) == 0
        assert len(wave.crossings(f"code{bit}", False, done - 9 * NS, done + 60 * NS)) == 0


# GATING AND CLOCKING
def test_osc_en_follows_pins(wave):
    en_rises = wave.crossings("en", True)
    osc_rises = wave.crossings("osc_en", True)
    for time in en_rises:
        delay = osc_rises[osc_rises > time][0] - time
        assert delay < 10 * NS
    rst_fall = wave.crossings("rst_n", False, 4400 * NS, 4500 * NS)[0]
    osc_fall = wave.crossings("osc_en", False, rst_fall, 4510 * NS)[0]
    assert osc_fall - rst_fall < 10 * NS


def test_cmp_en_covers_one_high_phase(wave):
    clk_rises = wave.crossings("clk", True)
    rises = wave.crossings("cmp_en", True)
    falls = wave.crossings("cmp_en", False)
    assert len(rises) == len(falls) > 0
    for up, down in zip(rises, falls):
        # rst_n or en low clears cmp_en at once, and so may cut a firing short
        if not (wave.high("rst_n", down) and wave.high("en", down)):
            continue
        # cmp_en moves only while clk is low
        assert not wave.high("clk", up) and not wave.high("clk", down)
        assert len(clk_rises[(clk_rises > up) & (clk_rises < down)]) == 1
    # firings cut by en (3185 and 3885 ns) and by rst_n (4485 ns)
    cut = [down for down in falls if not (wave.high("rst_n", down) and wave.high("en", down))]
    assert np.allclose(np.array(cut) / NS, [3185.1, 3885.1, 4485.1], atol=1)


def test_no_unknown_outputs(wave):
    """Every output sits at a rail in the middle of each clk low phase."""
    outputs = ["osc_en", "det_rst", "cmp_en", "done", "fail"]
    outputs += [f"code{bit}" for bit in range(5)] + [f"therm{k}" for k in range(7)]
    samples = np.arange(3e-9, STOP, 10e-9)
    for node in outputs:
        level = wave.at(node, samples)
        off = samples[np.abs(level - VDD / 2) < 0.4 * VDD]
        assert len(off) == 0, f"{node} off the rails at {off[:3] / NS} ns"


# ABORTS AND RESTARTS
def test_en_dropped_mid_search(wave):
    en_fall = wave.crossings("en", False, 3100 * NS, 3250 * NS)[0]
    assert len(wave.crossings("done", True, 3000 * NS, 3255 * NS)) == 0
    quiet = 3245 * NS
    assert en_fall < quiet
    assert wave.code(quiet) == 0
    for node in ("done", "fail", "osc_en", "det_rst", "cmp_en"):
        assert not wave.high(node, quiet), node

    # a new rising en searches from the beginning
    en_rise = wave.crossings("en", True, 3250 * NS, 3300 * NS)[0]
    done = wave.done_after(3250 * NS, 3680 * NS)
    assert wave.cycles(en_rise, done) == 39
    assert wave.code(done + 5 * NS) == 16


def test_en_dropped_for_one_cycle(wave):
    en_rise = wave.crossings("en", True, 3890 * NS, 3900 * NS)[0]
    done = wave.done_after(3700 * NS, 4295 * NS)
    assert wave.cycles(en_rise, done) == 39
    assert wave.code(done + 5 * NS) == 7


def test_reset_mid_search(wave):
    held = 4495 * NS
    assert not wave.high("rst_n", held)
    assert wave.high("en", held)
    assert wave.code(held) == 0
    assert wave.therm(held) == "0000000"
    for node in ("done", "fail", "osc_en", "det_rst", "cmp_en"):
        assert not wave.high(node, held), node

    # the en synchroniser was cleared too, so the first trial waits for it
    rst_rise = wave.crossings("rst_n", True, 4500 * NS, 4510 * NS)[0]
    first_trial = wave.crossings("code0", True, rst_rise, 4910 * NS)[0]
    assert wave.cycles(rst_rise, first_trial) == 3

    done = wave.done_after(4300 * NS, 4910 * NS)
    assert wave.cycles(rst_rise, done) == 39
    assert wave.code(done + 5 * NS) == 16
    assert wave.therm(done + 5 * NS) == therm_of(3)


def test_band_change_after_done(wave):
    first = wave.done_after(4900 * NS, 5348 * NS)
    assert wave.code(first + 5 * NS) == 16
    assert wave.therm(first + 5 * NS) == therm_of(3)

    change = wave.crossings("band2", True, 5300 * NS, 5400 * NS)[0]
    done_fall = wave.crossings("done", False, change, 5400 * NS)[0]
    assert wave.cycles(change, done_fall) == 3
    assert wave.therm(done_fall + 5 * NS) == therm_of(5)

    # the new band's threshold (9) tells a fresh search from a stale code
    second = wave.done_after(5340 * NS, 5745 * NS)
    assert wave.cycles(change, second) == 39
    assert wave.code(second + 5 * NS) == 9


def test_band_change_mid_search(wave):
    change = wave.crossings("band2", False, 5850 * NS, 5950 * NS)[0]
    done = wave.done_after(5750 * NS, 6295 * NS)
    assert wave.cycles(change, done) == 39
    assert wave.code(done + 5 * NS) == 12
    assert wave.therm(done + 5 * NS) == therm_of(2)


def test_en_pulse_between_clock_edges(wave):
    """An en low pulse that no clk edge samples still aborts the search."""
    en_fall = wave.crossings("en", False, 6390 * NS, 6400 * NS)[0]
    en_rise = wave.crossings("en", True, en_fall, 6410 * NS)[0]
    assert len(wave.crossings("clk", True, en_fall, en_rise)) == 0
    low = (en_fall + en_rise) / 2
    assert wave.code(low) == 0
    for node in ("done", "osc_en", "det_rst", "cmp_en"):
        assert not wave.high(node, low), node

    # the search starts again from the first trial, and ends at the threshold
    done = wave.done_after(en_rise, 6795 * NS)
    assert len(wave.crossings("done", True, 6300 * NS, en_rise)) == 0
    assert wave.cycles(en_rise, done) == 39
    assert wave.code(done + 5 * NS) == 20
