# ---------------------------------------------------------------------------
# tap_load.py : writes tap_load.sch from tap.sch
# ---------------------------------------------------------------------------
"""Copies the tap's input coupling, trip reference, unit inverters, output switches and dump load, and
ties every switch gate to the level it has at code 0 with the outputs at vss. Run it again whenever
tap.sch changes: python3 cells/tap_load/tap_load.py"""
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCE = HERE.parent / "tap" / "tap.sch"
TARGET = HERE / "tap_load.sch"

# ---- code 0 levels ---------------------------------------------------------
LEVELS = [(r"pos\d|neg\d|m\d", "vss"), (r"posb\d|negb\d|off\d", "vdd"), (r"outp|outn", "vss")]
LOGIC = re.compile(r"s|sbar|ibias|off\d|pos\d|neg\d|posb\d|negb\d|norp\d|norn\d")
PORTS = [("ipin", "inp"), ("ipin", "inn"), ("iopin", "vdd"), ("iopin", "vss")]
BANNER = ["T {------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}",
          "T {tap_load.sch  dummy tap at code 0, made by tap_load.py} 0 -230 0 0 0.3 0.3 {}",
          "T {------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}"]
TITLES = {"BIAS AND SIGN": "DUMP LOAD"}


def blocks(lines):
    """Header lines, then each component with its pin labels and comment."""
    header, groups, current = [], [], None
    for line in lines:
        if line.startswith("C {") and "lab_pin.sym" not in line:
            current = [line]
            groups.append(current)
        elif current is not None and (line.startswith("C {devices/lab_pin") or line.startswith("T {nfin")
                                      or (line.startswith("T {") and "0.15 0.15" in line)):
            current.append(line)
        else:
            current = None
            if groups:
                groups.append([line])
            else:
                header.append(line)
    return header, groups


def label(line):
    match = re.search(r"lab=([^}]*)\}", line)
    return match[1] if match else None


def level(net):
    for pattern, rail in LEVELS:
        if re.fullmatch(pattern, net):
            return rail
    return net


def convert(group):
    """The group as it stands in the dummy, or None where it is code logic."""
    first = group[0]
    if "pin.sym" in first and "lab_pin" not in first:
        return None
    if first.startswith("T {"):
        text = re.match(r"T \{([^}]*)\}", first)[1]
        if text.startswith("---") or text.startswith("tap.sch"):
            return None
        return [first.replace(text, TITLES.get(text, text))]
    nets = [label(line) for line in group[1:] if label(line)]
    if first.startswith("C {asap7"):
        drain, gate = nets[0], nets[1]
        if LOGIC.fullmatch(drain) or drain == "sbar":
            return None
        if gate == drain and drain not in ("dump", "trip"):
            return None
        switch = gate != level(gate)
        out = [first]
        for line in group[1:]:
            net = label(line)
            if net:
                out.append(line.replace(f"lab={net}}}", f"lab={level(net)}}}"))
            elif switch:
                fins = re.search(r"nfin (\d+)", line)[1]
                state = "held on, dump switch" if nets[2] == "dump" else "held off, steering switch"
                out.append(re.sub(r"\{[^}]*\}", "{" + f"nfin {fins}: {state} of the tap" + "}", line, count=1))
            else:
                out.append(line)
        return out
    if "capa.sym" in first or "res.sym" in first:
        if any(LOGIC.fullmatch(net) for net in nets):
            return None
    return group


def main():
    header, groups = blocks(SOURCE.read_text().split("\n"))
    out = header[:6] + BANNER
    out += [f"C {{devices/{kind}.sym}} -400 {40 * index} 0 0 {{name=p{index + 1} lab={net}}}"
            for index, (kind, net) in enumerate(PORTS)]
    for group in groups:
        kept = convert(group)
        if kept:
            out += kept
    TARGET.write_text("\n".join(line for line in out if line) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
