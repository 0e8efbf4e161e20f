"""Switching overshoot of the level-1 pairs over a grid of swing and pair Nx, from the schematic vce bench.

Run from the project root, outside CI (about three minutes with three runs at a time):
    python3 tools/overshoot_table.py
"""

import argparse
import importlib.util
import os
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flint_divider import headroom, overshoot, params, spice, topology, xschem  # noqa: E402
from flint_divider import variant as variant_sets  # noqa: E402
from flint_divider.operating import Condition  # noqa: E402
from flint_divider.topology import ecl_latch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "flint_divider" / "data" / "overshoot.csv"
FOLDER = ROOT / "build" / "overshoot"
LIMITS = ROOT / "signoff" / "ecl.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

SWINGS = (0.20, 0.25, 0.30)
PAIR_NX = (2, 4, 6, 8, 10)
CELLS = ("fd_ecl_latch", "fd_ecl_div2")

# the worst signed point of the vce rows: wcs models with the cold die and the high supply
CORNER = "ss"
TEMPERATURE = 27.0
VCC = 3.465
WORST = Condition(CORNER, "wcs", "wcs", TEMPERATURE, VCC)

spec = importlib.util.spec_from_file_location("vce", ROOT / "benches" / "vce.py")
vce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vce)


class TableError(Exception):
    pass


def header(folder):
    """The models and parameters of the signed ss corner, moved to the worst point."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    corner = corners[CORNER]
    if (corner["hbt"], corner["res"]) != (WORST.hbt, WORST.res):
        raise TableError("%s: corner %s no longer takes hbt and res %s" % (LIMITS, CORNER, WORST.hbt))
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    models = Path(root) / MODELS
    lines = ["* %s at %g C and %g V" % (CORNER, TEMPERATURE, VCC)]
    for library in ("res", "cap", "hbt"):
        lines.append(".lib %s/corner%s.lib %s_%s" % (models, library.upper(), library, corner[library]))
    lines += [".temp %g" % TEMPERATURE, ".param vdd=%g" % VCC]
    lines += [".param %s=%g" % (name, value) for name, value in corner["params"].items()]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def variant(cell, swing, nx, folder):
    """A parameter set of the committed cell with another swing and data and hold Nx, and its schematic netlist."""
    name = "%s_s%03d_n%d" % (cell, round(swing * 1000), nx)
    source = variant_sets.write_set(cell, Path(folder) / name, name, swing="%g V" % swing, nx={"data": nx, "hold": nx})

    # the headroom check reads this table, so it cannot gate the sets that make it
    parameter_set, _, bench_netlist = variant_sets.schematic(source, "a set of tools/overshoot_table.py")
    return parameter_set, bench_netlist


def static_plan(parameter_set):
    bias_params = headroom.companion("fd_bias_mirror")
    report = headroom.latch_plan(parameter_set, ecl_latch.build(parameter_set), topology.build(bias_params),
                                 bias_params, [WORST])[0]
    return max(entry.vce_max for entry in report.devices.values())


def point(cell, swing, nx, header_path, sets):
    parameter_set, netlist = variant(cell, swing, nx, sets)
    folder = FOLDER / parameter_set.cell
    folder.mkdir(parents=True, exist_ok=True)
    device, value = variant_sets.worst_vce(vce, parameter_set, header_path, netlist, folder)
    static = round(static_plan(parameter_set), 4)
    value = round(value, 4)
    return {"swing_v": swing, "pair_nx": nx, "cell": cell, "device": device, "static_v": static,
            "transient_v": value, "overshoot_v": round(value - static, 4)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3), help="ngspice runs at a time")
    arguments = parser.parse_args()
    start = time.monotonic()
    FOLDER.mkdir(parents=True, exist_ok=True)
    header_path = header(FOLDER)

    with tempfile.TemporaryDirectory(prefix="overshoot-sets-") as sets:
        grid = [(cell, swing, nx) for cell in CELLS for swing in SWINGS for nx in PAIR_NX]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            runs = [pool.submit(point, cell, swing, nx, header_path, sets) for cell, swing, nx in grid]
            rows = [run.result() for run in runs]

    for row in rows:
        print("%(cell)s swing %(swing_v).2f V, pair Nx %(pair_nx)d: %(device)s %(transient_v).4f V, "
              "static %(static_v).4f V, overshoot %(overshoot_v).4f V" % row)
        if row["overshoot_v"] < 0:
            raise TableError("%(cell)s at swing %(swing_v)g V and pair Nx %(pair_nx)d: the transient stays "
                             "under the static plan" % row)

    # each grid point keeps the larger overshoot of the two cells
    worst = {}
    for row in rows:
        key = (row["swing_v"], row["pair_nx"])
        if key not in worst or row["overshoot_v"] > worst[key]["overshoot_v"]:
            worst[key] = row
    lines = [overshoot.TITLE, overshoot.HEADER]
    for key in sorted(worst):
        lines.append("%(swing_v).2f,%(pair_nx)d,%(cell)s,%(device)s,%(static_v).4f,%(transient_v).4f,%(overshoot_v).4f"
                     % worst[key])
    OUTPUT.write_text("\n".join(lines) + "\n")
    overshoot.parse(OUTPUT)
    print("overshoot_table: %d points written to %s in %.0f s" % (len(worst), OUTPUT.relative_to(ROOT),
                                                                 time.monotonic() - start))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, vce.NetlistError, vce.LevelError, params.ParamError, xschem.XschemError,
            overshoot.OvershootError, TableError, OSError) as error:
        print("overshoot_table: %s" % error, file=sys.stderr)
        sys.exit(1)
