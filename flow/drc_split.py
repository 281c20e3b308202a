# ---------------------------------------------------------------------------
# drc_split.py : the kit's DRC deck run in concurrent parts
# ---------------------------------------------------------------------------
import re
import signal
import subprocess
import sys
import time as clock
from collections import Counter
from pathlib import Path
from xml.etree import ElementTree

PARTS = 4

# Seconds of the slowest rules in flat mode on one thread, on the routed logic, from the parts' KLayout
# logs of the signoff sim of the flow bench at revision ba028ff. A rule's time is shared evenly by its
# statements, and each other rule is taken as one second.
CHECK_SECONDS = {"V1.M1.EN.1":       812,
                 "ACTIVE.LUP.1":     325,
                 "V1.M2.AUX.2":      233,
                 "GCUT.GATE.EX.1":   112,
                 "V0.M1.AUX.3":       93,
                 "LIG.LISD.S.9B":     86,
                 "GATE.S.1":          47,
                 "GATE.ACTIVE.EX.1":  24,
                 "M1.S.3":            21,
                 "V1.S.3":            20,
                 "V1.S.4":            19,
                 "M1.S.4-5":          18,
                 "V0.S.1":            17,
                 "V0.S.4":            17,
                 "FIN.S.1":           14,
                 "V0.S.3":            13,
                 "M1.S.6":            12,
                 "V1.S.1":            12,
                 "V0.M1.EN.1":        11}
OTHER_SECONDS = 1.0

SETUP_CALLS = {"source", "report", "tiles", "tile_borders", "no_borders", "deep", "flat", "tiled", "threads",
               "verbose", "info"}
STRING      = re.compile(r'"(?:[^"\\]|\\.)*"|\'(?:[^\'\\]|\\.)*\'')
OPENER      = re.compile(r"^\s*(if|unless|def|class|module|while|until|case|begin)\b|\bdo\s*(\|[^|]*\|)?\s*$")
CLOSER      = re.compile(r"^\s*end\s*$")
ASSIGNMENT  = re.compile(r"^\s*\(?\s*[A-Za-z_]\w*(\s*,\s*[A-Za-z_]\w*)*\s*\)?\s*=(?![=~])")
CHECK       = re.compile(r'^\s*\S.*\.output\(\s*((?:"[^"]*"\s*)+)[,)]')
FORGET      = re.compile(r"^\s*[a-z_]\w*\.forget\s*$")
CALL        = re.compile(r"^\s*([a-z_]+)\s*(\(.*\))?\s*$")


class DeckError(Exception):
    """The kit's deck has a form that the split does not know."""


class ReportError(Exception):
    """A part's report is missing or can't be read."""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck_text(text):
    """Start and end of the DSL text inside the deck's macro XML."""
    found = list(re.finditer(r"<text>(.*?)</text>", text, re.S))
    if len(found) != 1:
        raise DeckError("the deck holds no single <text> element")
    return found[0].start(1), found[0].end(1)


def run_copy(text):
    """The deck in flat mode on one thread, where it asks for deep mode on several."""
    for pattern, replacement in ((r"\nthreads\(\d+\)", "\nthreads(1)"), (r"\ndeep(\r?)\n", r"\nflat\1\n")):
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise DeckError(f"the deck does not hold the line {pattern!r} once")
    return text


def bare(line):
    """A line with its strings emptied and its comment cut."""
    return STRING.sub('""', line).split("#")[0]


def balanced(line):
    code = bare(line)
    return all(code.count(left) == code.count(right) for left, right in ("()", "[]", "{}"))


def check_name(line):
    match = CHECK.match(line)
    return "".join(re.findall(r'"([^"]*)"', match.group(1))) if match else None


def units(body):
    """The deck's top-level statements in order, each (kind, name, lines).

    kind is 'check' for a statement or block that writes a report category, and 'setup' for everything
    that every part must hold (comments, set-up calls, layer inputs and derivations, Ruby method definitions)."""
    lines = body.splitlines(keepends=True)
    result = []
    index = 0
    while index < len(lines):
        line = lines[index]
        number = index + 1
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            result.append(("setup", None, [line]))
            index += 1
            continue
        if OPENER.search(bare(line)):
            depth = 0
            block = []
            while index < len(lines):
                code = bare(lines[index])
                if OPENER.search(code):
                    depth += 1
                elif CLOSER.match(code):
                    depth -= 1
                block.append(lines[index])
                index += 1
                if depth == 0:
                    break
            if depth != 0:
                raise DeckError(f"deck line {number} opens a block that is never closed")
            if any(".output(" in part for part in block):
                result.append(("check", f"block at line {number}", block))
            else:
                result.append(("setup", None, block))
            continue
        if CLOSER.match(bare(line)):
            raise DeckError(f"deck line {number} closes a block that was not opened")
        if not balanced(line) or bare(line).rstrip().endswith(("\\", ",", "+", "-", ".", "(", "&amp;", "|")):
            raise DeckError(f"deck line {number} does not end its statement: {stripped[:60]!r}")
        if ASSIGNMENT.match(line):
            if ".output(" in line:
                raise DeckError(f"deck line {number} both assigns and writes a category")
            result.append(("setup", None, [line]))
        elif check_name(line) is not None:
            result.append(("check", check_name(line), [line]))
        elif FORGET.match(line):
            result.append(("setup", None, [line]))
        elif CALL.match(bare(line)) and CALL.match(bare(line)).group(1) in SETUP_CALLS:
            result.append(("setup", None, [line]))
        else:
            raise DeckError(f"deck line {number} has a form that the split does not know: {stripped[:60]!r}")
        index += 1
    return result


def rule(name):
    """Rule of a category name, where the kit's deck gives some names the rule twice and its text."""
    text = name.split(" : ")[0].strip()
    half = len(text) // 2
    return text[:half] if len(text) % 2 == 0 and text[:half] == text[half:] else text


def assign(statements, parts, measured):
    """Part of each check statement: the heaviest first, each to the part with the least time so far.

    A category's measured time is shared evenly by its statements."""
    checks = [index for index, (kind, _, _) in enumerate(statements) if kind == "check"]
    counts = Counter(rule(statements[index][1]) for index in checks)
    missing = [name for name in measured if name not in counts]
    if missing:
        raise DeckError(f"the deck holds no check {', '.join(missing)} of the measured times")
    if len(checks) < parts:
        raise DeckError(f"the deck holds {len(checks)} checks, fewer than {parts} parts")
    seconds = {}
    for index in checks:
        name = rule(statements[index][1])
        seconds[index] = measured.get(name, OTHER_SECONDS * counts[name]) / counts[name]
    loads = [0.0] * parts
    part_of = {}
    for index in sorted(checks, key=lambda index: (-seconds[index], index)):
        part = min(range(parts), key=lambda part: (loads[part], part))
        part_of[index] = part
        loads[part] += seconds[index]
    return part_of, loads


def split(text, parts=PARTS, measured=None):
    """The run's copy of the deck in PARTS decks, with each part's planned seconds."""
    text = run_copy(text)
    start, end = deck_text(text)
    statements = units(text[start:end])
    part_of, loads = assign(statements, parts, CHECK_SECONDS if measured is None else measured)
    decks = []
    for part in range(parts):
        body = "".join("".join(lines) for index, (kind, _, lines) in enumerate(statements)
                       if kind == "setup" or part_of[index] == part)
        decks.append(text[:start] + body + text[end:])
    check_split(text, decks)
    return decks, loads


def check_split(text, decks):
    """Every part holds the whole set-up, and every check of the deck is in exactly one part."""
    def split_units(deck):
        start, end = deck_text(deck)
        statements = units(deck[start:end])
        setup = [line for kind, _, lines in statements if kind == "setup" for line in lines]
        checks = Counter("".join(lines) for kind, _, lines in statements if kind == "check")
        return deck[:start], deck[end:], setup, checks

    head, tail, setup, checks = split_units(text)
    found = Counter()
    for number, deck in enumerate(decks, 1):
        part_head, part_tail, part_setup, part_checks = split_units(deck)
        if (part_head, part_tail, part_setup) != (head, tail, setup):
            raise DeckError(f"part {number} does not hold the deck's whole set-up")
        if not part_checks:
            raise DeckError(f"part {number} holds no check")
        found += part_checks
    if found != checks:
        twice = sorted(check for check in found if found[check] > checks[check])
        lost = sorted(check for check in checks if found[check] < checks[check])
        raise DeckError(f"the parts hold {len(twice)} checks too often and lack {len(lost)}")


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
def merge(texts):
    """One report database from the parts' reports, with the number of its values as ORFS counts them."""
    trees = []
    for number, text in enumerate(texts, 1):
        try:
            root = ElementTree.fromstring(text)
        except ElementTree.ParseError as error:
            raise ReportError(f"part {number}: report not read: {error}") from None
        if root.tag != "report-database":
            raise ReportError(f"part {number}: no report database")
        for section in ("categories", "cells", "items"):
            if root.find(section) is None:
                raise ReportError(f"part {number}: report has no {section}")
        trees.append(root)
    if not trees:
        raise ReportError("no part reports")
    tops = {root.findtext("top-cell", "") for root in trees}
    if len(tops) != 1:
        raise ReportError(f"the parts report on different top cells: {sorted(tops)}")

    expected = sum(len(root.find("items").findall("item")) for root in trees)
    merged = trees[0]
    categories = merged.find("categories")
    cells = merged.find("cells")
    items = merged.find("items")
    names = {category.findtext("name") for category in categories.findall("category")}
    cell_names = {(cell.findtext("name"), cell.findtext("variant", "")) for cell in cells.findall("cell")}
    for number, root in enumerate(trees[1:], 2):
        # a category that two parts write is kept once, and its items of both parts refer to it by name
        for category in root.find("categories").findall("category"):
            if category.findtext("name") not in names:
                names.add(category.findtext("name"))
                categories.append(category)
        for cell in root.find("cells").findall("cell"):
            key = (cell.findtext("name"), cell.findtext("variant", ""))
            if key not in cell_names:
                cell_names.add(key)
                cells.append(cell)
        items.extend(root.find("items").findall("item"))

    if len(items.findall("item")) != expected:
        raise ReportError("the merged report lost items")
    text = ElementTree.tostring(merged, encoding="unicode")
    text = '<?xml version="1.0" encoding="utf-8"?>\n' + text + "\n"
    count = sum("<value>" in line for line in text.splitlines())
    values = sum(len(item.findall("values/value")) for item in items.findall("item"))
    if count != values:
        raise ReportError(f"the merged report holds {values} values on {count} lines")
    return text, count


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def stopped(signum, frame):
    sys.exit(f"drc_split: stopped by signal {signum}")


def main(kit_deck, gds, folder, report, count_file, logs):
    folder, logs = Path(folder), Path(logs)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        decks, loads = split(Path(kit_deck).read_text())
    except DeckError as error:
        sys.exit(f"drc_split: {kit_deck}: {error}")

    runs = []
    for number, deck in enumerate(decks, 1):
        path = folder / f"part{number}.lydrc"
        path.write_text(deck)
        part_report = folder / f"part{number}.lyrdb"
        part_report.unlink(missing_ok=True)
        log = logs / f"6_drc_part{number}.log"
        command = ["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={part_report}", "-r", str(path)]
        with open(log, "w") as stream:
            runs.append((number, part_report, log, clock.time(), subprocess.Popen(command, stdout=stream,
                                                                                   stderr=subprocess.STDOUT)))
    # KLayout ignores SIGTERM, so a stopped run kills its parts rather than leave them running
    signal.signal(signal.SIGTERM, stopped)
    ends = {}
    try:
        while len(ends) < len(runs):
            for number, _, _, _, process in runs:
                if number not in ends and process.poll() is not None:
                    ends[number] = clock.time()
            clock.sleep(1)
    finally:
        for _, _, _, _, process in runs:
            if process.poll() is None:
                process.kill()
    failed = []
    for number, part_report, log, start, process in runs:
        print(f"part {number}: planned {loads[number - 1] / 60:.1f} min, took {(ends[number] - start) / 60:.1f} min,"
              f" exit {process.returncode}", flush=True)
        if process.returncode != 0:
            failed.append(f"part {number} exited with {process.returncode}, see {log}")
    if failed:
        sys.exit("drc_split: " + "; ".join(failed))

    try:
        text, count = merge([part_report.read_text() if part_report.is_file() else ""
                             for _, part_report, _, _, _ in runs])
    except ReportError as error:
        sys.exit(f"drc_split: {error}")
    Path(report).write_text(text)
    Path(count_file).write_text(f"{count}\n")
    print(f"violations: {count}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 7:
        sys.exit("usage: drc_split.py KIT_DECK GDS FOLDER REPORT COUNT_FILE LOG_FOLDER")
    main(*sys.argv[1:])
