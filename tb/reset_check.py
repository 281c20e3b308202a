# ---------------------------------------------------------------------------
# reset_check.py : Icarus reset test of every output bit of top
# ---------------------------------------------------------------------------
"""Simulates top through reset and counts output bits that are X or Z."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from freda import cpu  # noqa: E402,F401  prints the CPU figures at exit under signoff
RTL_ORDER = ["gearbox", "prbs_gen", "prbs_chk", "dll", "lms", "dlev", "seq", "regs", "top"]
END_MARK = "end of reset test"

# Demultiplexer and phase detector inputs stay X for the whole run, because their latches power up in
# an unknown state, and no output may depend on them while the sequencer is idle.
UNKNOWN_INPUTS = {"din", "ein", "pd_vote"}

# sample points: clk2g cycles in reset, then word-clock cycles after release
RESET_CYCLES = 16
WORD_SAMPLES = [1, 4, 16, 64]

PORT = re.compile(r"^\s*(input|output)\s+(?:logic|wire|reg)?\s*(?:\[(\d+)\s*:\s*(\d+)\])?\s*(\w+)\s*,?\s*(?://.*)?$")
SAMPLE = re.compile(r"^sample (\d+) (\w+) ([01xzXZ]+)$")


# ---------------------------------------------------------------------------
# Ports and testbench
# ---------------------------------------------------------------------------
def parse_ports(text, module="top"):
    """(direction, width, name) of each port of a module, in order."""
    match = re.search(rf"\bmodule\s+{module}\b.*?\)\s*;", text, re.S)
    if not match:
        raise ValueError(f"module {module} not found")
    ports = []
    for line in match.group(0).splitlines():
        found = PORT.match(line)
        if found:
            direction, high, low, name = found.groups()
            width = abs(int(high) - int(low)) + 1 if high is not None else 1
            ports.append((direction, width, name))
    if not any(direction == "output" for direction, _, _ in ports):
        raise ValueError(f"module {module} has no outputs")
    return ports


def make_testbench(ports, module="top"):
    inputs = [(width, name) for direction, width, name in ports if direction == "input"]
    outputs = [(width, name) for direction, width, name in ports if direction == "output"]
    names = {name for _, name in inputs}
    if not {"clk2g", "rst_n"} <= names:
        raise ValueError("top needs clk2g and rst_n inputs")
    lines = ["`timescale 1ps / 1ps", "module reset_tb;"]
    for width, name in inputs + outputs:
        lines.append(f"    logic [{width - 1}:0] {name};")
    lines.append(f"    {module} dut (" + ", ".join(f".{name}({name})" for _, name in inputs + outputs) + ");")
    lines.append("    initial clk2g = 1'b0;")
    lines.append("    always #250 clk2g = ~clk2g;")
    lines.append("    task automatic sample(input int index);")
    for _, name in outputs:
        lines.append(f'        $display("sample %0d {name} %b", index, {name});')
    lines.append("    endtask")
    lines.append("    initial begin")
    for width, name in inputs:
        if name in ("clk2g",):
            continue
        value = "1'b0" if name == "rst_n" else ("'x" if name in UNKNOWN_INPUTS else "'0")
        lines.append(f"        {name} = {value};")
    lines.append(f"        repeat ({RESET_CYCLES}) @(posedge clk2g);")
    lines.append("        #100 sample(0);")
    lines.append("        rst_n = 1'b1;")
    done = 0
    for index, count in enumerate(WORD_SAMPLES, start=1):
        lines.append(f"        repeat ({4 * (count - done)}) @(posedge clk2g);")
        lines.append(f"        #100 sample({index});")
        done = count
    lines.append(f'        $display("{END_MARK}");')
    lines.append("        $finish;")
    lines.append("    end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Simulation and count
# ---------------------------------------------------------------------------
def simulate(sources, work, module="top"):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    top_text = "\n".join(Path(path).read_text() for path in sources)
    ports = parse_ports(top_text, module)
    bench = work / "reset_tb.sv"
    bench.write_text(make_testbench(ports, module))
    image = work / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(bench)]
                                 + [str(path) for path in sources], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + compile_run.stderr)
    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (work / "reset_tb.log").write_text(sim_run.stdout + sim_run.stderr)
    if sim_run.returncode != 0:
        raise RuntimeError(f"vvp exited with {sim_run.returncode}")
    return ports, sim_run.stdout


def count_unknown(text, ports):
    """Unknown and checked output bits over every sample, and the names of the unknown bits."""
    if END_MARK not in text:
        raise ValueError("the reset test did not reach its end")
    widths = {name: width for direction, width, name in ports if direction == "output"}
    seen = {}
    for line in text.splitlines():
        if not line.startswith("sample"):
            continue
        found = SAMPLE.match(line.strip())
        if not found:
            raise ValueError(f"unparsed sample line: {line!r}")
        index, name, bits = int(found.group(1)), found.group(2), found.group(3)
        if name not in widths or len(bits) != widths[name]:
            raise ValueError(f"sample of {name} does not match the port: {line!r}")
        seen[(index, name)] = bits
    samples = 1 + len(WORD_SAMPLES)
    missing = [(index, name) for index in range(samples) for name in widths if (index, name) not in seen]
    if missing:
        raise ValueError(f"{len(missing)} samples missing, first {missing[0]}")
    unknown = []
    for (index, name), bits in sorted(seen.items()):
        for position, bit in enumerate(reversed(bits)):
            if bit in "xzXZ":
                unknown.append(f"sample {index} {name}[{position}]={bit}")
    return len(unknown), sum(len(bits) for bits in seen.values()), unknown


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    sources = [ROOT / "rtl" / f"{name}.sv" for name in RTL_ORDER]
    try:
        ports, text = simulate(sources, work)
        unknown, checked, names = count_unknown(text, ports)
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"reset test could not run: {error}")
        return 2
    for name in names[:20]:
        print(f"unknown output bit: {name}")
    print(f"unknown_bits = {unknown}")
    print(f"checked_bits = {checked}")
    return 1 if unknown else 0


if __name__ == "__main__":
    sys.exit(main())
