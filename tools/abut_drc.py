"""DRC of the slices abutted to themselves and to each other, plain and mirrored.

Run from the project root with the kit's Python, after `flint-divider build`:
    $PYTHON_EXE tools/abut_drc.py
"""

import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

CELLS = ("fd_ecl_latch", "fd_ecl_div2", "fd_ef_shift", "fd_bias_mirror")
FOLDER = Path("build/abut")
DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")

# the kit recommends at most 4000 npn13G2 emitters per chip (rule npn13G2.bR),
# so the pairs are split over test layouts that each stay within it
EMITTERS_PER_LAYOUT = 4000

# rows sit this far apart so that only the side junctions meet
ROW_GAP = 10.0


def source(cell):
    return Path("build/gds") / (cell + ".gds")


class AbutError(Exception):
    pass


def category_names(element, parent=""):
    names = []
    for category in element.findall("category"):
        name = category.findtext("name")
        if name is None or not name.strip():
            raise AbutError("a category has no name")
        full = parent + "." + name.strip() if parent else name.strip()
        names.append(full)
        nested = category.find("categories")
        if nested is not None:
            names += category_names(nested, full)
    return names


def count_items(path):
    """Items of a KLayout results database, counted by category."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as error:
        raise AbutError("%s: not a readable results database: %s" % (path, error))
    if root.tag != "report-database":
        raise AbutError("%s: root element is <%s>, not <report-database>" % (path, root.tag))
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AbutError("%s: no <categories> or no <items> section" % path)

    counts = {name: 0 for name in category_names(categories)}
    for item in items.findall("item"):
        text = item.findtext("category")
        if text is None:
            raise AbutError("%s: an item names no category" % path)
        # klayout quotes each part of a category path: 'M1.b' or 'group'.'rule'
        name = text.strip().replace("'", "")
        if name not in counts:
            raise AbutError("%s: an item names the unknown category %s" % (path, text.strip()))
        counts[name] += 1
    return counts


def pairs(cells=CELLS):
    """Rows of two slices: each slice beside itself plain, beside its mirror image and after it, and every
    ordered pair of two different slices plain."""
    rows = []
    for cell in cells:
        rows += [(cell, False, cell, False), (cell, False, cell, True), (cell, True, cell, False)]
    rows += [(left, False, right, False) for left in cells for right in cells if left != right]
    return rows


def emitters(cell):
    """npn13G2 emitters of a built slice: the sum of Nx over its schematic netlist."""
    path = Path("build/cells") / cell / (cell + ".spice")
    if not path.is_file():
        raise AbutError("%s is missing; run `flint-divider build` first" % path)
    total = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words and words[0][:1].lower() == "x" and "npn13G2" in words:
            counts = [word.split("=", 1)[1] for word in words if word.startswith("Nx=")]
            if len(counts) != 1 or not counts[0].isdigit():
                raise AbutError("%s, line %d: an npn13G2 without one whole Nx" % (path, number))
            total += int(counts[0])
    if not total:
        raise AbutError("%s holds no npn13G2" % path)
    return total


def batches(rows, count, limit=EMITTERS_PER_LAYOUT):
    """Rows of pairs() in order, cut into layouts whose emitters stay within limit.

    count maps a slice to its emitters.
    """
    groups, current, used = [], [], 0
    for row in rows:
        need = count[row[0]] + count[row[2]]
        if need > limit:
            raise AbutError("%s beside %s holds %d emitters, more than %d" % (row[0], row[2], need, limit))
        if used + need > limit:
            groups.append(current)
            current, used = [], 0
        current.append(row)
        used += need
    if current:
        groups.append(current)
    return groups


def compose(target, rows, cells=CELLS):
    """One row per pair of rows, each pair abutted at the left slice's width."""
    import klayout.db as db

    layout = db.Layout()
    slices = {}
    for cell in cells:
        path = source(cell)
        other = db.Layout()
        other.read(str(path))
        if not other.has_cell(cell):
            raise AbutError("%s holds no cell %s" % (path, cell))
        box = other.cell(cell).bbox()
        if box.left != 0 or box.bottom != 0:
            raise AbutError("%s: outline starts at %s, not at the origin" % (cell, box.p1))
        copy = layout.create_cell(cell)
        copy.copy_tree(other.cell(cell))
        slices[cell] = (copy, box.width(), box.height())

    top = layout.create_cell("slices_abut")
    pitch = max(height for _, _, height in slices.values()) + round(ROW_GAP / layout.dbu)

    def place(cell, mirrored, x, y):
        copy, width, _ = slices[cell]
        trans = db.Trans(db.Trans.M90, x + width, y) if mirrored else db.Trans(db.Trans.R0, x, y)
        top.insert(db.CellInstArray(copy.cell_index(), trans))

    for index, (left, left_mirrored, right, right_mirrored) in enumerate(rows):
        y = index * pitch
        place(left, left_mirrored, 0, y)
        place(right, right_mirrored, slices[left][1], y)

    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return len(rows)


def run_drc(gds, run_dir):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AbutError("PDK_ROOT is not set")
    deck = Path(root) / DECK
    if not deck.is_file():
        raise AbutError("no DRC runner at %s" % deck)
    python = os.environ.get("PYTHON_EXE") or sys.executable

    if run_dir.exists():
        shutil.rmtree(run_dir)
    # the runner gives every deck one KLayout thread per core; with eight, the maximal deck once crashed with
    # signal 11 in a worker thread of its deep mode, so each deck runs on one thread, two decks at a time
    command = [python, str(deck), "--path=%s" % gds, "--run_dir=%s" % run_dir, "--no_density", "--mp=2",
               "--density_thr=1"]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    except FileNotFoundError as error:
        raise AbutError("cannot start the DRC: %s" % error)
    except subprocess.TimeoutExpired:
        raise AbutError("the DRC did not finish in 3600 s")

    log = result.stdout + result.stderr
    decks = {}
    for path in sorted(run_dir.glob("*.log")):
        text = path.read_text(errors="replace")
        log += text
        if not path.name.startswith("drc_run_"):
            decks[path.name] = text
    where = run_dir.parent / (run_dir.name + ".log")
    where.write_text(log)

    # the runner exits with 1 for violations as well as for its own failures
    ran = "Total DRC Run time" in log and ("DRC Check Passed" in log or "DRC Check Failed" in log)
    if not ran:
        raise AbutError("the DRC log does not show a completed check (exit %d), see %s" % (result.returncode, where))
    if "generated an exception" in log or "Traceback" in log:
        raise AbutError("a DRC deck failed, see %s" % where)
    if result.returncode not in (0, 1) or (result.returncode == 1 and "Violations were detected" not in log):
        raise AbutError("the DRC failed with exit %d, see %s" % (result.returncode, where))
    if not decks:
        raise AbutError("the DRC wrote no deck logs in %s" % run_dir)
    unfinished = [name for name, text in decks.items() if "completed in" not in text]
    if unfinished:
        raise AbutError("DRC decks did not complete: %s" % ", ".join(unfinished))

    databases = sorted(run_dir.glob("*.lyrdb"))
    if not databases:
        raise AbutError("the DRC wrote no results database in %s" % run_dir)
    totals = {}
    for path in databases:
        for name, count in count_items(path).items():
            totals[name] = totals.get(name, 0) + count
    return totals


def main():
    missing = [str(source(cell)) for cell in CELLS if not source(cell).is_file()]
    if missing:
        print("abut_drc: %s missing; run `flint-divider build` first" % ", ".join(missing), file=sys.stderr)
        return 1
    totals = {}
    try:
        groups = batches(pairs(CELLS), {cell: emitters(cell) for cell in CELLS})
        for index, rows in enumerate(groups, 1):
            target = FOLDER / ("slices_abut_%d.gds" % index)
            count = compose(target, rows)
            print("wrote %s (%d abutted pairs of %s)" % (target, count, ", ".join(CELLS)))
            for name, found in run_drc(target, FOLDER / ("drc_%d" % index)).items():
                totals[name] = totals.get(name, 0) + found
    except AbutError as error:
        print("abut_drc: %s" % error, file=sys.stderr)
        return 1

    for name in sorted(totals):
        if totals[name]:
            print("%s = %d" % (name, totals[name]))
    violations = sum(totals.values())
    print("rules_checked = %d" % len(totals))
    print("abut_violations = %d" % violations)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
