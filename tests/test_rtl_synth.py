# ---------------------------------------------------------------------------
# test_rtl_synth.py : the logic stays synthesisable and Icarus-clean
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f"{name}.sv"
       for name in ["gearbox", "prbs_gen", "prbs_chk", "dll", "lms", "dlev", "seq", "regs", "top"]]


def test_every_module_has_its_file():
    for path in RTL:
        assert re.search(rf"^module\s+{path.stem}\b", path.read_text(), re.M), path.name


def test_icarus_compiles(tmp_path):
    run = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "top.vvp"), "-s", "top"]
                         + [str(path) for path in RTL], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "error" not in run.stderr.lower()


def test_yosys_synthesises_without_latches(tmp_path):
    script = (f"read_slang {' '.join(str(path) for path in RTL)} --top top; "
              "synth -top top; check -assert; stat")
    env = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path, env=env,
                         timeout=900)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-2000:]
    stat = run.stdout[run.stdout.rindex("=== top ==="):]
    assert "DLATCH" not in stat.upper()
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_S?DFF\w*_\s*$", stat, re.M))
    assert flops > 500
