import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURES = ("error", "failed", "aborted", "singular matrix", "timestep too small", "could not find", "unknown subckt",
            "no such vector", "interrupted")

# the last time point, for a run that must reach its stop time
TRAN_END = ("let tran_end = time[length(time)-1]", "echo \"tran_end_s = $&tran_end\"")
SHORT_STOP = 0.01


def transient_to_file(step, stop, vectors, name="wave.txt", klu=True):
    """The control block of a deck that runs one transient and writes its vectors, with a time column, to a file.

    vectors is a list of (name, expression); the file is what measure.read_waveform reads.
    """
    # KLU ran an extracted count run 2.6 times faster than the default solver, on the same time points and to within 10 pV
    lines = [".control", "set num_threads=1"] + (["option klu"] if klu else []) + ["tran %g %g 0 %g" % (step, stop, step)]
    lines += list(TRAN_END)
    lines += ["let %s = %s" % (vector, expression) for vector, expression in vectors]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata %s %s" % (name, " ".join(vector for vector, _ in vectors)),
              ".endc", ".end", ""]
    return lines


class SimulationError(Exception):
    pass


@dataclass
class Subcircuit:
    ports: list
    nets: set = field(default_factory=set)
    instances: dict = field(default_factory=dict)


def subcircuits(text):
    """Ports, nets and instances of every .subckt of a netlist, by subcircuit name, all in lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = Subcircuit([word.lower() for word in words[2:] if "=" not in word])
            found[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is None:
            continue
        elif head[0] == "x":
            positional = [word.lower() for word in words if "=" not in word]
            current.nets.update(positional[1:-1])
            current.instances[head] = positional[-1]
        elif head[0] in "rcl" and len(words) > 2:
            current.nets.update(word.lower() for word in words[1:3])
    return found


def environment():
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    env.setdefault("PDK", "ihp-sg13g2")
    return env


def kit_init(folder):
    """A .spiceinit in the run folder that loads the kit's compiled models.

    The kit's rppd and rsil are r3_cmc devices, which ngspice takes from an OSDI
    library; signoff sets SPICE_USERINIT_DIR for its own runs, and then nothing is written.
    """
    if os.environ.get("SPICE_USERINIT_DIR"):
        return None
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be loaded")
    osdi = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        if not (osdi / name).is_file():
            raise SimulationError("the kit has no %s" % name)
        lines.append("osdi %s" % (osdi / name))
    init = Path(folder) / ".spiceinit"
    init.write_text("\n".join(lines) + "\n")
    return init


def run(deck, folder, name="run", stop=None):
    """Run one ngspice deck in its own folder and return the figures it echoed.

    With stop, the deck must echo the lines of TRAN_END after its transient, and a run that ends
    short of stop fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name + ".cir")
    log = folder / (name + ".log")
    path.write_text(deck)
    kit_init(folder)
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
    figures = parse(output, path)
    if stop is not None:
        check_stop(figures, stop, path)
    return figures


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


def check_stop(figures, stop, path="deck"):
    (end,) = require(figures, ["tran_end_s"], path)
    if end < stop * (1 - SHORT_STOP):
        raise SimulationError("%s: the transient stopped at %g s, short of %g s" % (path, end, stop))
