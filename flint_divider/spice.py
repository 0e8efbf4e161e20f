import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURES = ("error", "failed", "aborted", "singular matrix", "timestep too small", "could not find", "unknown subckt",
            "no such vector")


class SimulationError(Exception):
    pass


def environment():
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    env.setdefault("PDK", "ihp-sg13g2")
    return env


def run(deck, folder, name="run"):
    """Run one ngspice deck in its own folder and return the figures it echoed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name + ".cir")
    log = folder / (name + ".log")
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(),
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=900)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SimulationError("ngspice did not finish %s" % path)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError("ngspice exited with %d on %s" % (result.returncode, path))
    return parse(output, path)


def parse(output, path="deck"):
    problems = [line.strip() for line in output.splitlines()
                if any(word in line.lower() for word in FAILURES) and "warning" not in line.lower()]
    if problems:
        raise SimulationError("%s: %s" % (path, "; ".join(problems[:5])))
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, path="deck"):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError("%s printed no %s" % (path, ", ".join(missing)))
    return [figures[name] for name in names]
