#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

KIT_DRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/drc")
DECKS = {
    "main": os.path.join(KIT_DRC, "ihp-sg13g2.drc"),
    "maximal": os.path.join(KIT_DRC, "rule_decks/sg13g2_maximal.drc"),
}

# The last line each deck prints. KLayout exits with 0 even when it could not
# write the report, so the output and the report are both checked.
FINISHED = {
    "main": re.compile(r"KLayout DRC run for tables '[^']*' completed in"),
    "maximal": re.compile(r"KLayout DRC run for maximum ruleSet completed in"),
}
MAXIMAL_TOTAL = re.compile(r"^Number of DRC errors for maximum rule set: (\d+)\s*$", re.MULTILINE)
KLAYOUT_ERROR = re.compile(r"^ERROR:", re.MULTILINE)

DECK_TIMEOUT = 1800  # seconds
BOUNDARY = (189, 4)  # prBoundary
ROW_CELLS = ("hv33_endcap", "hv33_tap")


class Unusable(Exception):
    pass


# REPORTS

# Items quote rule names that hold dots: 'M1.b'.
def unquote(name):
    if len(name) >= 2 and name[0] == "'" and name[-1] == "'":
        return re.sub(r"\\(.)", r"\1", name[1:-1])
    return name


# Violations per rule, for every rule the deck declared.
def read_report(path, top):
    if not os.path.isfile(path):
        raise Unusable(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise Unusable(f"{path}: unreadable report ({error})")
    if root.tag != "report-database":
        raise Unusable(f"{path}: not a KLayout report database")

    for section in ("top-cell", "categories", "cells", "items"):
        if root.find(section) is None:
            raise Unusable(f"{path}: no <{section}> section")
    report_top = (root.findtext("top-cell") or "").strip()
    if report_top != top:
        raise Unusable(f"{path}: report on top cell '{report_top}', expected '{top}'")

    counts = {}
    for category in root.find("categories").findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise Unusable(f"{path}: a rule without a name")
        counts[name] = 0
    if not counts:
        raise Unusable(f"{path}: the deck declared no rule")
    cells = {(cell.findtext("name") or "").strip() for cell in root.find("cells").findall("cell")}

    for item in root.find("items").findall("item"):
        rule = unquote((item.findtext("category") or "").strip())
        cell = unquote((item.findtext("cell") or "").strip())
        if rule not in counts:
            raise Unusable(f"{path}: a violation of the undeclared rule '{rule}'")
        if cell not in cells:
            raise Unusable(f"{path}: a violation in the undeclared cell '{cell}'")
        multiplicity = item.findtext("multiplicity")
        try:
            counts[rule] += int(multiplicity) if multiplicity is not None else 1
        except ValueError:
            raise Unusable(f"{path}: multiplicity '{multiplicity}' is not a number")
    return counts


# Returns the maximal deck's own total, or None for the main deck.
def read_output(deck, path):
    if not os.path.isfile(path):
        raise Unusable(f"{path}: no output of the {deck} deck")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if KLAYOUT_ERROR.search(text):
        raise Unusable(f"{path}: the {deck} deck reported an error")
    if not FINISHED[deck].search(text):
        raise Unusable(f"{path}: the {deck} deck did not finish")
    if deck == "maximal":
        totals = MAXIMAL_TOTAL.findall(text)
        if len(totals) != 1:
            raise Unusable(f"{path}: the maximal deck printed {len(totals)} totals, expected 1")
        return int(totals[0])
    return None


def check_deck(deck, report, output, top):
    total = read_output(deck, output)
    counts = read_report(report, top)
    violations = sum(counts.values())
    if total is not None and total != violations:
        raise Unusable(f"{report}: {violations} violations, but the deck counted {total}")
    print(f"{deck}: {len(counts)} rules, {violations} violations ({report})")
    for rule in sorted(counts):
        if counts[rule]:
            print(f"  {rule:24s} {counts[rule]}")
    return violations


# ROW

def cell_size(layout, cell):
    boundary = layout.find_layer(*BOUNDARY)
    box = cell.bbox_per_layer(boundary) if boundary is not None else None
    if box is None or box.empty():
        raise Unusable(f"{cell.name}: no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    if box.left != 0 or box.bottom != 0:
        raise Unusable(f"{cell.name}: prBoundary does not start at the origin")
    return box.width(), box.height()


def build_row(cell_names, gds_folder, output):
    import klayout.db as db

    layout = db.Layout()
    cells = {}
    for name in dict.fromkeys(ROW_CELLS + tuple(cell_names)):
        path = os.path.join(gds_folder, name + ".gds")
        if not os.path.isfile(path):
            raise Unusable(f"{path}: missing, run make layouts first")
        single = db.Layout()
        single.read(path)
        if single.top_cell() is None or single.top_cell().name != name:
            raise Unusable(f"{path}: its top cell is not {name}")
        layout.read(path)
        cells[name] = layout.cell(name)

    widths = {}
    heights = set()
    for name, cell in cells.items():
        widths[name], height = cell_size(layout, cell)
        heights.add(height)
    if len(heights) != 1:
        raise Unusable(f"row cells differ in height: {sorted(heights)} dbu")
    height = heights.pop()

    top_name = "row_check"
    if layout.cell(top_name) is not None:
        raise Unusable(f"a cell named {top_name} exists already")
    top = layout.create_cell(top_name)

    # Three rows: the middle one is flipped and shares the VDD rail with the
    # lowest and the VSS rail with the highest, whose VDD edge and the lowest
    # one's VSS edge stay open, as at a block's edges. The last two cells of
    # each row are mirrored in x.
    order = ([("hv33_endcap", False), ("hv33_tap", False)] + [(name, False) for name in cell_names]
             + [("hv33_tap", True), ("hv33_endcap", True)])
    x = 0
    for name, mirrored in order:
        width = widths[name]
        index = cells[name].cell_index()
        if mirrored:
            rows = [db.Trans(db.Trans.M90, x + width, 0), db.Trans(db.Trans.R180, x + width, 2 * height),
                    db.Trans(db.Trans.M90, x + width, 2 * height)]
        else:
            rows = [db.Trans(db.Trans.R0, x, 0), db.Trans(db.Trans.M0, x, 2 * height), db.Trans(db.Trans.R0, x, 2 * height)]
        for place in rows:
            top.insert(db.CellInstArray(index, place))
        x += width

    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print(f"rows: {output}, top cell {top_name}, {x * layout.dbu:.3f} x {3 * height * layout.dbu:.3f} um")
    return top_name


# The decks read relative paths from the input's folder, so every path is
# given whole.
def run_deck(deck, gds, top, report, output):
    for stale in (report, output):
        if os.path.exists(stale):
            os.remove(stale)
    if not os.path.isfile(DECKS[deck]):
        raise Unusable(f"{DECKS[deck]}: no such deck")
    command = ["klayout", "-b", "-r", DECKS[deck],
               "-rd", f"input={os.path.abspath(gds)}",
               "-rd", f"report={os.path.abspath(report)}",
               "-rd", f"topcell={top}",
               "-rd", "run_mode=flat",
               "-rd", "threads=1"]
    with open(output, "w") as handle:
        try:
            code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=DECK_TIMEOUT).returncode
        except FileNotFoundError:
            raise Unusable("klayout: not found")
        except subprocess.TimeoutExpired:
            raise Unusable(f"the {deck} deck did not end within {DECK_TIMEOUT} s")
    if code != 0:
        raise Unusable(f"the {deck} deck exited with {code}, see {output}")


# MAIN

def main():
    parser = argparse.ArgumentParser(
        description="Kit DRC of cells side by side between taps and endcaps, in three rows that share rails. "
                    "Exits with 1 on any violation and 2 when a deck, report or output cannot be used.")
    parser.add_argument("cells", nargs="*", help="cells whose GDS is in the --gds folder, in row order")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    parser.add_argument("--out", default="build/row_check", help="folder for the row GDS and the reports")
    parser.add_argument("--top", help="only read reports: the top cell they must name")
    parser.add_argument("--report", nargs=3, action="append", metavar=("DECK", "REPORT", "OUTPUT"),
                        help="only read reports: main or maximal, its .lyrdb and its printed output")
    args = parser.parse_args()

    reading = args.report is not None
    if reading == bool(args.cells) or reading != (args.top is not None):
        parser.error("give either CELL ..., or --top with one or more --report")

    violations = 0
    try:
        checks = []
        if reading:
            for deck, report, output in args.report:
                if deck not in DECKS:
                    raise Unusable(f"unknown deck '{deck}'")
                checks.append((deck, report, output, args.top))
        else:
            gds = os.path.join(args.out, "rows.gds")
            top = build_row(args.cells, args.gds, gds)
            for deck in DECKS:
                report = os.path.join(args.out, f"{deck}.lyrdb")
                output = os.path.join(args.out, f"{deck}.out")
                run_deck(deck, gds, top, report, output)
                checks.append((deck, report, output, top))
        for check in checks:
            violations += check_deck(*check)
    except Unusable as problem:
        print(f"row_check: {problem}", file=sys.stderr)
        return 2

    if violations:
        print(f"row_check: {violations} violations")
        return 1
    print("row_check: clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
