"""Toggle rate, transient VCE and power of fd_ecl_div2 over a fixed grid of sizes, on the schematic.

Run from the project root, outside CI (32 points; 568 s with six runs at a time on eight cores):
    python3 tools/speed_study.py --jobs 6
"""

import argparse
import dataclasses
import itertools
import math
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flint_divider import characterise, headroom, measure, params, spice, xschem  # noqa: E402
from flint_divider import variant as variant_sets  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "speed_study"
LIMITS = ROOT / "signoff" / "ecl.limits.toml"
CELL = "fd_ecl_div2"
SPEC = "vce_div2"
VCE_LIMIT = headroom.VCE_LIMIT

# tail and follower current (mA), swing (V), pair Nx (data and hold), follower Nx
GRID = [(0.25, follower_ma, swing, pairs, followers) for follower_ma in (0.15, 0.25)
        for swing in (0.20, 0.25) for pairs in (2, 4, 6) for followers in (6, 10)]

# twice the tail current on twice the clock and tail Nx, so that their current density is kept
GRID += [(0.5, 0.25, swing, pairs, followers) for swing in (0.20, 0.25) for pairs in (4, 6) for followers in (6, 10)]

# the clock and tail devices take Nx 3 at 0.25 mA and the sinks Nx 3 at 0.25 mA of follower current, and
# each scales with its current, so that its current density stays near that of the committed sizes
BASE_TAIL = 0.25
BASE_NX = 3

FIGURES = ("vce_v", "tt_ghz", "ss_ghz", "itotal_ma", "power_mw", "ss_swing_v")

# a divider whose settled output swing at ss falls further under its set's swing than the swing band of the
# headroom check allows cannot be relied on to clock the next divider of an array
SWING_FLOOR = 1 - headroom.SWING_TOLERANCE


class StudyError(Exception):
    pass


@dataclass
class Row:
    tail_ma: float
    follower_ma: float
    swing_v: float
    pair_nx: int
    follower_nx: int
    static_v: float = None
    refused: str = None
    vce_v: float = None
    vce_at: str = None
    tt_ghz: float = None
    ss_ghz: float = None
    itotal_ma: float = None
    power_mw: float = None
    # settled differential swing of the divider's output at ss, from the run at the foot of the window
    ss_swing_v: float = None
    # corners at which the divider does not divide at the bottom of the window
    no_division: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def sizes(self):
        return (self.tail_ma, self.follower_ma, self.swing_v, self.pair_nx, self.follower_nx)

    @property
    def label(self):
        return "tail %g mA, follower %g mA, swing %.2f V, pair Nx %d, follower Nx %d" % self.sizes

    @property
    def name(self):
        return "t%03d_f%03d_s%03d_p%d_e%d" % (round(self.tail_ma * 1000), round(self.follower_ma * 1000),
                                              round(self.swing_v * 1000), self.pair_nx, self.follower_nx)

    @property
    def speed(self):
        return round(self.ss_ghz / self.power_mw, 4)


# the chosen point

def missing(row):
    return [name for name in FIGURES if getattr(row, name) is None or not math.isfinite(getattr(row, name))]


def holds_its_swing(row):
    return row.ss_swing_v >= SWING_FLOOR * row.swing_v - 1e-12


def choose(rows, limit=VCE_LIMIT):
    """The highest ss toggle rate per milliwatt among the built points whose worst transient VCE is within limit
    and whose settled output swing at ss is at least SWING_FLOOR of the set's swing.

    A point that does not divide at the bottom of the window at a corner has no toggle rate there and is
    not a candidate.

    Equal rates per milliwatt go to the higher ss toggle rate, then to the smaller sizes, so that the
    choice never depends on the order of the rows.
    """
    candidates = []
    for row in rows:
        if row.refused or row.no_division:
            continue
        gaps = missing(row)
        if gaps:
            raise StudyError("%s: no %s" % (row.label, ", ".join(gaps)))
        if not row.power_mw > 0:
            raise StudyError("%s: a power of %g mW" % (row.label, row.power_mw))
        if row.vce_v <= limit and holds_its_swing(row):
            candidates.append(row)
    if not candidates:
        raise StudyError("no built point keeps its worst transient VCE at or under %.1f V and its ss swing at "
                         "%.0f %% of its set's or more" % (limit, SWING_FLOOR * 100))
    return max(candidates, key=lambda row: (row.speed, row.ss_ghz, tuple(-size for size in row.sizes)))


# the grid points

def signed_points():
    """Every corner of the limits with every supply and temperature at which the div2's VCE is signed."""
    data = tomllib.loads(LIMITS.read_text())
    specs = [spec for spec in data.get("spec", []) if spec.get("name") == SPEC]
    if len(specs) != 1:
        raise StudyError("%s: expected one spec %s, found %d" % (LIMITS, SPEC, len(specs)))
    at = specs[0].get("at", {})
    if sorted(at) != ["temp", "vdd"]:
        raise StudyError("%s: spec %s is signed at %s, not at supplies and temperatures"
                         % (LIMITS, SPEC, ", ".join(sorted(at)) or "no points"))
    return [dataclasses.replace(corner, vdd=float(vdd), temp=float(temp))
            for corner in characterise.corners(LIMITS) for temp in at["temp"] for vdd in at["vdd"]]


def point_name(corner):
    return "%s %g C %.3f V" % (corner.name, corner.temp, corner.vdd)


def headers(corners, folder, kit):
    paths = {}
    for corner in corners:
        path = folder / ("%s_%g_%g.spice" % (corner.name, corner.temp, corner.vdd))
        path.write_text(characterise.header_text(corner, kit))
        paths[corner] = path.resolve()
    return paths


def largest_static(report):
    return round(max(entry.vce_max for entry in report.devices.values()), 4)


def prepare(row, sets):
    """The variant's set and schematic, its static plan, and the reason when the generator refuses it."""
    nx = {"data": row.pair_nx, "hold": row.pair_nx, "follower": row.follower_nx,
          "clock": round(BASE_NX * row.tail_ma / BASE_TAIL), "tail": round(BASE_NX * row.tail_ma / BASE_TAIL),
          "sink": round(BASE_NX * row.follower_ma / BASE_TAIL)}
    # the variant keeps the cell name, so that the divider testbench takes it as it is
    source = variant_sets.write_set(CELL, sets / row.name, tail_current="%g mA" % row.tail_ma,
                                    follower_current="%g mA" % row.follower_ma, swing="%g V" % row.swing_v, nx=nx)
    parameter_set, design, netlist = variant_sets.schematic(source, "a set of tools/speed_study.py")

    try:
        report = headroom.check(parameter_set, design)
    except headroom.HeadroomError as error:
        reason = str(error).splitlines()[0].split(": ", 1)[1]
        try:
            static = largest_static(headroom.study(parameter_set, design))
        except ValueError:
            static = None
        return static, reason, None
    except ValueError as error:
        return None, "no level plan: %s" % error, None
    return largest_static(report), None, (parameter_set, design, netlist)


def vce_task(vce, row, build, corner, header):
    parameter_set, _, netlist = build
    folder = FOLDER / row.name / "vce" / header.stem
    folder.mkdir(parents=True, exist_ok=True)
    device, value = variant_sets.worst_vce(vce, parameter_set, header, netlist, folder)
    return "vce", (round(value, 4), "%s, %s" % (point_name(corner), device))


def toggle_task(row, build, corner, kit):
    parameter_set, design, netlist = build
    folder = FOLDER / row.name / "toggle" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(characterise.header_text(corner, kit))
    job = characterise.Job(CELL, corner, header.resolve(), netlist.resolve(), folder.resolve(), parameter_set, design)
    try:
        return corner.name, characterise.divider_run(job)
    except measure.NoDivision:
        return corner.name, None


def collect(row, kind, result):
    if kind == "vce":
        value, where = result
        if row.vce_v is None or value > row.vce_v:
            row.vce_v, row.vce_at = value, where
        return
    if result is None:
        row.no_division.append(kind)
        return
    setattr(row, kind + "_ghz", result["toggle_max_ghz"])
    if kind == "ss":
        row.ss_swing_v = round(result["swing_v"], 4)
    if kind == "tt":
        row.itotal_ma = round(result["itotal_ma"], 3)
        row.power_mw = round(result["power_mw"], 2)


# the table

def table_rows(rows):
    lines = []
    for row in rows:
        sizes = ["%.2f" % row.tail_ma, "%.2f" % row.follower_ma, "%.2f" % row.swing_v, str(row.pair_nx),
                 str(row.follower_nx)]
        static = "%.3f" % row.static_v if row.static_v is not None else "-"
        if row.refused:
            lines.append(sizes + [static, "refused", "", "", "", "", "", "", ""])
            continue
        figures = [row.vce_v, row.tt_ghz, row.ss_ghz, row.ss_swing_v, row.itotal_ma, row.power_mw]
        texts = ["-" if value is None else format % value
                 for value, format in zip(figures, ("%.4f", "%.2f", "%.2f", "%.4f", "%.3f", "%.2f"))]
        for corner in row.no_division:
            texts[("tt", "ss").index(corner) + 1] = "none"
        speed = "%.4f" % row.speed if not missing(row) else "-"
        lines.append(sizes + [static, texts[0], row.vce_at or "-"] + texts[1:] + [speed])
    return headroom.table(["tail (mA)", "follower (mA)", "swing (V)", "pair Nx", "follower Nx", "static (V)",
                           "VCE (V)", "worst at", "tt (GHz)", "ss (GHz)", "ss swing (V)", "supply (mA)", "tt power (mW)",
                           "ss GHz per mW"], lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4, choices=range(1, 7), help="ngspice runs at a time")
    arguments = parser.parse_args()
    start = time.monotonic()
    kit = characterise.kit_root()
    vce = characterise.bench("vce")
    FOLDER.mkdir(parents=True, exist_ok=True)

    rows = [Row(*sizes) for sizes in GRID]
    corners = signed_points()
    vce_headers = headers(corners, FOLDER, kit)

    # the level plans are Python, so they take processes of their own
    builds = {}
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for row, (static, reason, build) in zip(rows, pool.map(prepare, rows, [FOLDER / "sets"] * len(rows))):
            row.static_v, row.refused, builds[row.name] = static, reason, build

    # the bisections are the longest runs, so they start first
    tasks = []
    for row in rows:
        build = builds[row.name]
        if build is None:
            continue
        tasks += [(row, toggle_task, (row, build, corner, kit)) for corner in characterise.corners(LIMITS)]
    for row, corner in itertools.product(rows, corners):
        if builds[row.name] is not None:
            tasks.append((row, vce_task, (vce, row, builds[row.name], corner, vce_headers[corner])))

    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {pool.submit(task, *task_arguments): row for row, task, task_arguments in tasks}
        for future in as_completed(futures):
            row = futures[future]
            try:
                collect(row, *future.result())
            except (spice.SimulationError, measure.MeasureError, characterise.CharacteriseError, vce.NetlistError,
                    vce.LevelError, KeyError, OSError) as error:
                row.failures.append(str(error))

    print("\n".join(table_rows(rows)))
    for row in rows:
        if row.refused:
            print("refused: %s: %s" % (row.label, row.refused))
        for corner in sorted(row.no_division):
            print("no division: %s: does not divide at %g GHz at %s" % (row.label, measure.RATE_LOW / 1e9, corner))
    failures = ["%s: %s" % (row.label, failure) for row in rows for failure in row.failures]
    if failures:
        raise StudyError("; ".join(failures))
    chosen = choose(rows)
    print("chosen: %s, %.2f GHz at ss for %.2f mW at tt, %.4f GHz per mW, worst VCE %.4f V (%s)"
          % (chosen.label, chosen.ss_ghz, chosen.power_mw, chosen.speed, chosen.vce_v, chosen.vce_at))
    print("speed_study: %d points in %.0f s" % (len(rows), time.monotonic() - start))


if __name__ == "__main__":
    try:
        main()
    except (StudyError, characterise.CharacteriseError, params.ParamError, xschem.XschemError, OSError) as error:
        print("speed_study: %s" % error, file=sys.stderr)
        sys.exit(1)
