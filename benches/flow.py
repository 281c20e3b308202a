# ---------------------------------------------------------------------------
# flow.py : the logic through ORFS, figures of the routed block
# ---------------------------------------------------------------------------
import hashlib
import os
import re
import subprocess
import sys
import time as clock
from xml.etree import ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]

from freda import cpu  # noqa: E402

CORNERS    = ("slow", "fast")
UNITS      = {"ps": 1e-3, "ns": 1.0}
POWERS     = {"Watts": 1.0, "W": 1.0, "mW": 1e-3, "uW": 1e-6}


class ReportError(Exception):
    """A report is missing, or a line or section in it can't be read."""


# ---------------------------------------------------------------------------
# Report parsers
# ---------------------------------------------------------------------------
def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text()


def time_unit_ns(text):
    found = re.findall(r"^\s*time\s+1(ps|ns)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError("report_units: no single time unit")
    return UNITS[found[0]]


def worst_slack_ns(text, kind):
    """Worst slack of KIND (max for setup, min for hold), in ns; the least where the report gives several."""
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.M)
    if not found:
        raise ReportError(f"no 'worst slack {kind}' line")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise ReportError(f"worst slack {kind}: {found} is not a number") from None
    return min(values) * time_unit_ns(text)


def clock_periods_ns(text):
    """Clock name to period in ns, from report_clock_properties."""
    match = re.search(r"^Clock\s+Period\s+Waveform\s*\n-+\n", text, re.M)
    if not match:
        raise ReportError("no report_clock_properties table")
    unit = time_unit_ns(text)
    periods = {}
    for line in text[match.end():].splitlines():
        row = re.fullmatch(r"(\S+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)(\s+\(generated\))?\s*", line)
        if not row:
            break
        try:
            periods[row.group(1)] = float(row.group(2)) * unit
        except ValueError:
            raise ReportError(f"clock line not read: {line!r}") from None
    if not periods:
        raise ReportError("report_clock_properties lists no clock")
    return periods


def derate_pct(sdc_text):
    """Least early and late derate on cell and net delays, in %, from the session's write_sdc.

    A line without -cell_delay, -cell_check or -net_delay holds for every kind of delay."""
    factors = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        kinds = [word for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        sides = [word for word in words if word in ("-early", "-late")]
        try:
            value = float(words[-1])
        except ValueError:
            raise ReportError(f"derate line not read: {line!r}") from None
        if len(sides) != 1:
            raise ReportError(f"derate line not read: {line!r}")
        for kind in kinds or ["-cell_delay", "-net_delay"]:
            factors.setdefault((kind, sides[0]), []).append(value)
    needed = [(kind, side) for kind in ("-cell_delay", "-net_delay") for side in ("-early", "-late")]
    missing = [" ".join(pair) for pair in needed if pair not in factors]
    if missing:
        raise ReportError(f"no derate for {', '.join(missing)}")
    spreads = [100 * (1 - value) for kind in ("-cell_delay", "-net_delay") for value in factors[(kind, "-early")]]
    spreads += [100 * (value - 1) for kind in ("-cell_delay", "-net_delay") for value in factors[(kind, "-late")]]
    # rounded, so that 1.05 read back is 5 % and not a hair under or over it
    return round(min(spreads), 6)


def design_area_um2(text):
    match = re.search(r"^Design area (\S+) um\^2", text, re.M)
    if not match:
        raise ReportError("no 'Design area' line")
    return float(match.group(1))


def logic_cells(text):
    match = re.search(r"^logic cells (\d+)\s*$", text, re.M)
    if not match:
        raise ReportError("no 'logic cells' line")
    return int(match.group(1))


def total_power_w(text):
    """Total power in W, from the Total row of report_power."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*\n\s+Power\s+Power\s+Power\s+Power\s+\((\w+)\)",
                       text, re.M)
    if not header:
        raise ReportError("no report_power table")
    if header.group(1) not in POWERS:
        raise ReportError(f"report_power unit {header.group(1)} unknown")
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text[header.end():], re.M)
    if not match:
        raise ReportError("no Total row in report_power")
    try:
        return float(match.group(4)) * POWERS[header.group(1)]
    except ValueError:
        raise ReportError(f"report_power Total not read: {match.group(0)!r}") from None


def route_drc_count(text):
    """Violations in a detailed router's DRC report; an empty report has none."""
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise ReportError("DRC report holds no violation entries yet is not empty")
    return count


def antenna_count(text):
    """Net antenna violations of the last check in a routing log."""
    found = re.findall(r"Found (\d+) net violations", text)
    if not found:
        raise ReportError("no antenna violation count")
    return int(found[-1])


def drc_rule(name, description):
    """Rule of a KLayout report category: the text before ' : ' of its description, else of its name.

    The kit's deck gives a few rules one string of the rule twice and its text, and one rule a blank
    name with the rule in its description."""
    text = description.strip() or name.strip()
    rule = text.split(" : ")[0].strip()
    half = len(rule) // 2
    if len(rule) % 2 == 0 and rule[:half] == rule[half:]:
        rule = rule[:half]
    if not re.fullmatch(r"[A-Z][A-Z0-9]*(\.[A-Za-z0-9-]+)+", rule):
        raise ReportError(f"DRC category {name!r} names no rule")
    return rule


def drc_rule_counts(text):
    """Violations for each rule of a KLayout report database, every cell and instance counted."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report not read: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError("DRC report has no categories or no items")
    rules = {}
    for category in categories.iter("category"):
        name = category.findtext("name", "")
        rules[name] = drc_rule(name, category.findtext("description", ""))
    counts = {}
    for item in items.findall("item"):
        name = item.findtext("category", "").strip()
        if len(name) >= 2 and name[0] == name[-1] == "'":
            name = name[1:-1]
        if name not in rules:
            raise ReportError(f"DRC item in category {name!r}, which the report does not list")
        counts[rules[name]] = counts.get(rules[name], 0) + 1
    return counts


def drc_count(text):
    match = re.fullmatch(r"\s*(\d+)\s*", text)
    if not match:
        raise ReportError(f"DRC count not read: {text[:40]!r}")
    return int(match.group(1))


# ---------------------------------------------------------------------------
# Layout folder
# ---------------------------------------------------------------------------
# Everything that the stages from synthesis to the kit's DRC read. The timing script, the picture and
# this bench are read after the DRC and are not in the list, so a change to them reruns only the timing.
LAYOUT_INPUTS = ["flow/config.mk", "flow/constraint.sdc", "flow/split_word_clock.tcl", "flow/pre_cts.tcl",
                 "flow/post_cts.tcl", "flow/flow.tcl", "flow/drc_split.py", "rtl/*.sv"]
KIT_DECK = "platforms/asap7/drc/asap7.lydrc"


def layout_stamp(root, flow_home):
    """Digest of every input of the layout stages, with the file names, the kit's deck and the flow's home."""
    digest = hashlib.sha256(str(flow_home).encode())
    files = []
    for pattern in LAYOUT_INPUTS:
        found = sorted(root.glob(pattern))
        if not found:
            raise ReportError(f"{pattern}: no such input of the layout stages")
        files += found
    for path in files + [Path(flow_home) / KIT_DECK]:
        if not path.is_file():
            raise ReportError(f"{path}: no such input of the layout stages")
        digest.update(str(path.relative_to(root) if path.is_relative_to(root) else path).encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def layout_mode(stamp_file, stamp):
    """'reuse' where the layout folder was made from these very inputs, else 'build'."""
    return "reuse" if stamp_file.is_file() and stamp_file.read_text().strip() == stamp else "build"


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def revision():
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 else "unknown"


def figures(layout, folder):
    reports = layout / "reports" / "asap7" / "freda" / "base"
    logs = layout / "logs" / "asap7" / "freda" / "base"
    result = {}

    parts = {"route_drc": route_drc_count(read(reports / "5_route_drc.rpt")),
             "antenna": antenna_count(read(logs / "5_2_route.log")),
             "kit_drc": drc_count(read(reports / "6_drc_count.rpt"))}
    result["violations"] = sum(parts.values())
    result.update({f"violations_{name}": count for name, count in parts.items()})
    rules = drc_rule_counts(read(reports / "6_drc.lyrdb"))
    if sum(rules.values()) != parts["kit_drc"]:
        raise ReportError(f"the DRC report holds {sum(rules.values())} items, its count {parts['kit_drc']}")
    for rule, count in sorted(rules.items(), key=lambda pair: (-pair[1], pair[0])):
        result["kit_drc_" + re.sub(r"[.-]", "_", rule).lower()] = count

    for corner in CORNERS:
        text = read(folder / f"timing_{corner}.rpt")
        result[f"setup_{corner}_ns"] = worst_slack_ns(text, "max")
        result[f"hold_{corner}_ns"] = worst_slack_ns(text, "min")
        result[f"power_{corner}_mw"] = total_power_w(text) * 1e3
        result[f"derate_{corner}_pct"] = derate_pct(read(folder / f"timing_{corner}.sdc"))
        periods = clock_periods_ns(text)
        for name, figure in (("clk2g", "fast_clock_mhz"), ("clk_word", "word_clock_mhz")):
            if name not in periods:
                raise ReportError(f"timing_{corner}: no clock {name}")
            result.setdefault(figure, []).append(1e3 / periods[name])
        if corner == "slow":
            result["area_um2"] = design_area_um2(text)
            result["cells"] = logic_cells(text)
    result["derate_pct"] = min(result.pop(f"derate_{corner}_pct") for corner in CORNERS)
    for figure in ("fast_clock_mhz", "word_clock_mhz"):
        result[figure] = min(result[figure])
    return result


def main():
    signoff = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff) if signoff else ROOT / "build" / "flow" / "run"
    threads = 1 if signoff else int(os.environ.get("FLOW_THREADS", "3"))
    command = "under signoff" if signoff else "benches/flow.py"
    title = f"FREDA logic, routed: revision {revision()}, {command}"
    for tool in ("tclsh", "make", "openroad", "yosys", "klayout"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            sys.exit(f"flow: {tool} not on PATH")
    for variable in ("FLOW_HOME", "PYTHON_EXE"):
        if not os.environ.get(variable):
            sys.exit(f"flow: {variable} is not set")

    # the layout folder is a build folder of its own, kept between runs and remade when an input changes
    layout = ROOT / "build" / "flow" / "layout"
    stamp_file = ROOT / "build" / "flow" / "layout.stamp"
    try:
        stamp = layout_stamp(ROOT, os.environ["FLOW_HOME"])
    except ReportError as error:
        sys.exit(f"flow: {error}")
    mode = layout_mode(stamp_file, stamp)
    if mode == "build":
        stamp_file.unlink(missing_ok=True)

    start = clock.time()
    # signoff's allowance for the bench bounds its time
    run = subprocess.run(["tclsh", str(ROOT / "flow" / "flow.tcl"), str(layout), str(folder), str(threads),
                          title, mode], cwd=ROOT)
    wall = clock.time() - start
    if run.returncode != 0:
        sys.exit(f"flow: flow.tcl exited with {run.returncode}")
    if mode == "build":
        stamp_file.write_text(stamp + "\n")

    try:
        result = figures(layout, folder)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    print(f"layout_reused = {int(mode == 'reuse')}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"threads = {threads}", flush=True)

    # under signoff the cpu module prints cpu_s itself when the bench exits
    if not signoff:
        print(f"cpu_s = {cpu.process_seconds():.1f}", flush=True)


if __name__ == "__main__":
    main()
