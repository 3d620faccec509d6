import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/logic.py"

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

LOGIC_GOOD = "failures = 0\nbenches/logic_tb.sv:265: $finish called at 5935000 (1ps)\n"
RESET_GOOD = "reset_unknowns = 0\nbenches/reset_tb.sv:85: $finish called at 200000 (1ps)\n"


# STAND-INS FOR ICARUS
# Each stand-in is a Python script on PATH; vvp prints the text kept for the image's bench.
def stand_ins(folder, logic_out, reset_out, vvp_code=0, compile_code=0):
    tools = folder / "bin"
    tools.mkdir()
    (folder / "logic_tb.txt").write_text(logic_out)
    (folder / "reset_tb.txt").write_text(reset_out)
    scripts = {
        "iverilog": f"""
            import sys
            from pathlib import Path
            Path(sys.argv[sys.argv.index("-o") + 1]).write_text("")
            sys.exit({compile_code})
            """,
        "vvp": f"""
            import sys
            from pathlib import Path
            print((Path({str(folder)!r}) / (Path(sys.argv[-1]).stem + ".txt")).read_text(), end="")
            sys.exit({vvp_code})
            """,
    }
    for name, body in scripts.items():
        path = tools / name
        path.write_text(f"#!{sys.executable}\n" + textwrap.dedent(body))
        path.chmod(0o755)
    return tools


def run_bench(tmp_path, logic_out=LOGIC_GOOD, reset_out=RESET_GOOD, **codes):
    tools = stand_ins(tmp_path, logic_out, reset_out, **codes)
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True, timeout=30)


def assert_refused(result):
    assert result.returncode != 0
    assert result.stdout == ""


# FIGURE LINES
def test_good_runs_print_both_figures(tmp_path):
    result = run_bench(tmp_path, logic_out="FAIL a case: code 3, model says 4\n" + LOGIC_GOOD.replace("= 0", "= 1"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 1\nreset_unknowns = 0\n"
    assert "FAIL a case" in result.stderr


@pytest.mark.parametrize("line", ["", "failures = \n", "failures = O\n", "failures = 0.5\n", "failures = -1\n",
                                  "failures=0\n", "failures = 0 of 12\n", "failures = 0\nfailures = 0\n"])
def test_garbled_or_missing_figure_fails(tmp_path, line):
    output = LOGIC_GOOD.replace("failures = 0\n", line)
    assert_refused(run_bench(tmp_path, logic_out=output))


def test_missing_reset_figure_fails(tmp_path):
    assert_refused(run_bench(tmp_path, reset_out=RESET_GOOD.splitlines(keepends=True)[1]))


def test_figure_reads_only_an_exact_line():
    assert logic.figure("x\nfailures = 12\nfailures_seen = 3\n", "failures") == 12
    with pytest.raises(logic.BenchError):
        logic.figure("failures = 12\nfailures: 3\n", "failures")


# RUNS
def test_run_without_finish_fails(tmp_path):
    assert_refused(run_bench(tmp_path, logic_out="failures = 0\n"))


def test_fatal_run_fails(tmp_path):
    assert_refused(run_bench(tmp_path, vvp_code=1))


def test_compile_error_fails(tmp_path):
    assert_refused(run_bench(tmp_path, compile_code=2))
