import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .topology import PINS

PROJECT = Path(__file__).resolve().parents[1]
RCFILE = PROJECT / "xschemrc"
PDK = "ihp-sg13g2"
LIBRARY = "sg13g2_pr"
COMMAND = ["xschem", "-n", "-s", "-q", "-x"]
HEADER = "v {xschem version=3.4.7 file_version=1.2\n}\n"

RESISTORS = ("rppd", "rsil")
NUMERIC = ("Nx", "w", "l", "m", "b")
TOLERANCE = 1e-6
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

COLUMN = 240
ROW = 160
COLUMNS = 6
ARRAY_PITCH = 400


class XschemError(Exception):
    pass


@dataclass
class NetlistDevice:
    name: str
    model: str
    nets: list
    body: str = ""
    params: dict = field(default_factory=dict)


def number(value):
    return "%.9g" % value


def kit_symbols():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise XschemError("PDK_ROOT is not set, so the %s symbols cannot be read" % PDK)
    return Path(root) / PDK / "libs.tech" / "xschem" / LIBRARY


def symbol_offsets(text):
    offsets = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?name=(\w+)", text, re.M):
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        offsets[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return offsets


def pin_offsets(model):
    path = kit_symbols() / (model + ".sym")
    try:
        text = path.read_text()
    except OSError:
        raise XschemError("no kit symbol for model %s" % model)
    offsets = symbol_offsets(text)
    missing = [pin for pin in PINS[model] if pin not in offsets]
    if missing:
        raise XschemError("kit symbol %s has no pin %s" % (model, ", ".join(missing)))
    return offsets


def coordinate(value):
    text = "%g" % value
    return "0" if text == "-0" else text


# schematic

def instance_attributes(device):
    lines = ["name=" + device.name, "model=" + device.model, "spiceprefix=X"]
    if device.model == "npn13G2":
        lines.append("Nx=%d" % device.nx)
    else:
        lines += ["w=" + number(device.w), "l=" + number(device.l)]
        if device.model in RESISTORS:
            lines += ["body=VEE", "b=%d" % device.b, "m=1"]
    return "\n".join(lines) + "\n"


def port_pins(topology):
    parts = []
    for index, port in enumerate(topology.ports):
        kind = {"input": "ipin", "output": "opin"}.get(port.direction, "iopin")
        parts.append("C {%s.sym} -200 %d 0 0 {name=p%d lab=%s}\n" % (kind, index * 40, index + 1, port.name))
    return parts


def schematic_text(topology):
    parts = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    parts += port_pins(topology)
    label = len(topology.ports)

    # devices and their pin labels
    offsets = {}
    for index, device in enumerate(topology.devices):
        if device.model not in offsets:
            offsets[device.model] = pin_offsets(device.model)
        # a device may carry its own symbol name, so a misspelt symbol can be tried
        symbol = getattr(device, "symbol", device.model)
        x = (index % COLUMNS) * COLUMN
        y = (index // COLUMNS) * ROW
        parts.append("C {%s/%s.sym} %d %d 0 0 {%s}\n" % (LIBRARY, symbol, x, y, instance_attributes(device)))
        for pin in PINS[device.model]:
            dx, dy = offsets[device.model][pin]
            label += 1
            flip = 1 if dx > 0 else 0
            parts.append("C {lab_pin.sym} %s %s 0 %d {name=p%d lab=%s}\n"
                         % (coordinate(x + dx), coordinate(y + dy), flip, label, device.nets[pin]))
    return "".join(parts)


def array_schematic_text(topology, symbols):
    """Schematic of an array: one instance of each slice's own symbol, in a row."""
    parts = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    parts += port_pins(topology)
    label = len(topology.ports)
    for index, instance in enumerate(topology.devices):
        path = Path(symbols[instance.model])
        try:
            offsets = symbol_offsets(path.read_text())
        except OSError:
            raise XschemError("%s: no symbol for slice %s at %s" % (topology.cell, instance.model, path))
        missing = [pin for pin in instance.pins if pin not in offsets]
        if missing:
            raise XschemError("%s: symbol %s has no pin %s" % (topology.cell, path.name, ", ".join(missing)))
        x = index * ARRAY_PITCH
        parts.append("C {%s.sym} %d 0 0 0 {name=%s}\n" % (instance.model, x, instance.name))
        for pin in instance.pins:
            dx, dy = offsets[pin]
            label += 1
            flip = 1 if dx > 0 else 0
            parts.append("C {lab_pin.sym} %s %s 0 %d {name=p%d lab=%s}\n"
                         % (coordinate(x + dx), coordinate(dy), flip, label, instance.nets[pin]))
    return "".join(parts)


def symbol_text(topology):
    left = [port for port in topology.ports if port.direction == "input"]
    right = [port for port in topology.ports if port.direction != "input"]
    height = 20 * max(len(left), len(right), 1) + 20
    parts = [HEADER, "G {}\n",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
             "V {}\nS {}\nE {}\n"]
    parts.append("L 4 -60 -20 60 -20 {}\nL 4 60 -20 60 %d {}\nL 4 60 %d -60 %d {}\nL 4 -60 %d -60 -20 {}\n"
                 % (height - 20, height - 20, height - 20, height - 20))
    side_of = {port.name: (left, -1) for port in left}
    side_of.update({port.name: (right, 1) for port in right})

    # pins, in port order so that sim_pinnumber and the box order agree
    for index, port in enumerate(topology.ports, start=1):
        side, sign = side_of[port.name]
        y = side.index(port) * 20
        x = 80 * sign
        direction = {"input": "in", "output": "out"}.get(port.direction, "inout")
        parts.append("L 7 %d %d %d %d {}\n" % (x, y, 60 * sign, y))
        parts.append("B 5 %s %s %s %s {name=%s dir=%s sim_pinnumber=%d}\n"
                     % (coordinate(x - 2.5), coordinate(y - 2.5), coordinate(x + 2.5), coordinate(y + 2.5),
                        port.name, direction, index))
        parts.append("T {%s} %d %d 0 %d 0.2 0.2 {}\n" % (port.name, 55 * sign, y - 6, 0 if sign < 0 else 1))
    parts.append("T {@symname} 0 %d 0 0 0.25 0.25 {hcenter=true}\n" % (height - 15))
    parts.append("T {@name} 0 -35 0 0 0.25 0.25 {hcenter=true}\n")
    return "".join(parts)


def write_schematic(topology, folder, symbols=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / (topology.cell + ".sch")
    symbol = folder / (topology.cell + ".sym")
    if symbols is None:
        schematic.write_text(schematic_text(topology))
    else:
        schematic.write_text(array_schematic_text(topology, symbols))
    symbol.write_text(symbol_text(topology))
    return schematic, symbol


# netlisting

def environment(home):
    env = dict(os.environ)
    env["PDK"] = PDK
    env["HOME"] = str(home)
    (Path(home) / ".xschem").mkdir(parents=True, exist_ok=True)
    return env


def absolute_path(line):
    return re.search(r"(^|[\s=\"'{(,])/[\w.]", line) is not None


def netlist(folder, cell, source=None, libraries=()):
    """Netlist of a schematic in batch mode; libraries are folders of slice symbols that an array places."""
    folder = Path(folder).resolve()
    schematic = folder / (cell + ".sch")
    output = folder / (cell + ".spice")
    if source is None:
        source = "cells/%s/%s.yaml" % (cell, cell)
    if not schematic.is_file():
        raise XschemError("%s: no schematic at %s" % (cell, schematic.name))
    if not RCFILE.is_file():
        raise XschemError("%s: the project xschemrc is missing" % cell)
    try:
        kit = kit_symbols().parent / "xschemrc"
    except XschemError as error:
        raise XschemError("%s: %s" % (cell, error))
    if not kit.is_file():
        raise XschemError("%s: the kit's xschemrc is missing from PDK_ROOT" % cell)
    if output.exists():
        output.unlink()

    # a private HOME keeps a user's own xschemrc and history out of the run
    with tempfile.TemporaryDirectory(prefix="xschem-home-") as home:
        tcl = "set undo_type memory"
        for library in libraries:
            tcl += "; append XSCHEM_LIBRARY_PATH :%s" % Path(library).resolve()
        command = COMMAND + ["--rcfile", str(RCFILE), "--tcl", tcl, "-o", str(folder), str(schematic)]
        try:
            run = subprocess.run(command, cwd=folder, env=environment(home), stdin=subprocess.DEVNULL,
                                 capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise XschemError("%s: xschem is not on PATH" % cell)
        except subprocess.TimeoutExpired:
            raise XschemError("%s: xschem did not finish in 300 s" % cell)
    log = run.stdout + run.stderr
    missing = [line.strip() for line in log.splitlines() if "IS MISSING" in line]
    if run.returncode != 0:
        raise XschemError("%s: xschem exited with %d\n%s" % (cell, run.returncode, log.strip()))
    if missing:
        raise XschemError("%s: xschem reports missing symbols\n%s" % (cell, "\n".join(missing)))
    if not output.is_file():
        raise XschemError("%s: xschem wrote no netlist %s\n%s" % (cell, output.name, log.strip()))

    lines = output.read_text().splitlines()
    missing = [line.strip() for line in lines if "IS MISSING" in line]
    if missing:
        raise XschemError("%s: netlist holds missing symbols\n%s" % (cell, "\n".join(missing)))
    if not lines or not lines[0].startswith("**"):
        raise XschemError("%s: netlist does not open with xschem's comment line" % cell)
    title = "** generated by flint-divider build from %s (%s)" % (source, " ".join(COMMAND))
    if libraries:
        lines = own_subckt(lines, cell)
    body = [line for line in lines[1:] if not absolute_path(line)]
    output.write_text("\n".join([title] + body) + "\n")

    check_subckt(output, cell, symbol_pins(folder / (cell + ".sym")))
    return output


def own_subckt(lines, cell):
    """The lines up to the array's own .ends.

    xschem descends into every slice's schematic and writes its subcircuit after
    the array's. Those definitions are cut, because each slice is netlisted in
    its own cell and signoff takes it from there.
    """
    ends = [index for index, line in enumerate(lines) if line.strip().lower().split()[:1] == [".ends"]]
    if not ends:
        raise XschemError("%s: netlist has no .ends" % cell)
    kept = lines[:ends[0] + 1]
    for line in lines[ends[0] + 1:]:
        words = line.strip().split()
        if words and not words[0].startswith("*") and words[0].lower() not in (".subckt", ".ends") \
                and not words[0].lower().startswith("x"):
            raise XschemError("%s: unexpected line after the array's subcircuit: %s" % (cell, line.strip()))
    return kept


def symbol_pins(path):
    pins = []
    for match in re.finditer(r"^B 5 [^{]*\{[^}]*?name=(\S+)[^}]*?sim_pinnumber=(\d+)", path.read_text(), re.M):
        pins.append((int(match.group(2)), match.group(1)))
    if [position for position, _ in pins] != list(range(1, len(pins) + 1)):
        raise XschemError("%s: pins are not numbered in box order" % path.name)
    return [name for _, name in pins]


def check_subckt(path, cell, pins):
    lines = logical_lines(path.read_text())
    headers = [line for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise XschemError("%s: expected one .subckt in %s, found %d" % (cell, path.name, len(headers)))
    fields = headers[0].split()
    if fields[1:2] != [cell]:
        raise XschemError("%s: .subckt names %s" % (cell, " ".join(fields[1:2]) or "nothing"))
    if fields[2:] != pins:
        raise XschemError("%s: .subckt ports %s differ from the symbol's pins %s"
                          % (cell, " ".join(fields[2:]), " ".join(pins)))
    ends = [line for line in lines if line.lower().split()[:1] == [".ends"]]
    if len(ends) != 1 or lines.index(ends[0]) < lines.index(headers[0]):
        raise XschemError("%s: no matching .ends after .subckt %s" % (cell, cell))


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise XschemError("continuation line with nothing to continue: %r" % raw)
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def parse_device(line):
    tokens = line.split()
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise XschemError("cannot read parameter %r in: %s" % (token, line))
            if key in NUMERIC:
                try:
                    params[key] = spice_number(value)
                except ValueError:
                    raise XschemError("parameter %s is not a number in: %s" % (key, line))
        elif params:
            raise XschemError("node after parameters in: %s" % line)
        else:
            positional.append(token)
    if len(positional) < 2:
        raise XschemError("too few nodes in: %s" % line)
    model = positional[-1]
    nets = positional[:-1]
    body = ""
    if model in RESISTORS and len(nets) == len(PINS[model]) + 1:
        body = nets.pop()
    if model in PINS and len(nets) != len(PINS[model]):
        raise XschemError("%s has %d nodes, expected %d, in: %s" % (model, len(nets), len(PINS[model]), line))
    return NetlistDevice(tokens[0][1:], model, nets, body, params)


def parse_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise XschemError("cannot read netlist %s: %s" % (path.name, error.strerror))
    ports = None
    devices = []
    inside = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if ports is not None:
                raise XschemError("%s: more than one .subckt" % path.name)
            ports = line.split()[2:]
            inside = True
        elif word == ".ends":
            inside = False
        elif word.startswith("."):
            continue
        elif not inside:
            raise XschemError("%s: line outside the .subckt: %s" % (path.name, line))
        elif word.startswith("x") and len(word) > 1:
            devices.append(parse_device(line))
        else:
            raise XschemError("%s: cannot parse: %s" % (path.name, line))
    if ports is None:
        raise XschemError("%s: no .subckt" % path.name)
    if inside:
        raise XschemError("%s: .subckt without .ends" % path.name)
    return ports, devices


# comparison with the topology

def close(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


def device_differences(expected, found):
    name = expected.name
    problems = []
    if found.model != expected.model:
        return ["%s: model %s, expected %s" % (name, found.model, expected.model)]
    if found.nets != expected.pin_nets():
        problems.append("%s: nets %s, expected %s" % (name, " ".join(found.nets), " ".join(expected.pin_nets())))
    params = found.params
    if expected.model == "npn13G2":
        # xschem has written m= where Nx= was meant, so an m= on an npn13G2 is refused
        if "Nx" not in params:
            problems.append("%s: no Nx" % name)
        elif params["Nx"] != expected.nx:
            problems.append("%s: Nx %g, expected %d" % (name, params["Nx"], expected.nx))
        if params.get("m", 1.0) != 1.0:
            problems.append("%s: m %g on an npn13G2, expected Nx only" % (name, params["m"]))
    else:
        for key, value in (("w", expected.w), ("l", expected.l)):
            if key not in params:
                problems.append("%s: no %s" % (name, key))
            elif not close(params[key], value):
                problems.append("%s: %s %s, expected %s" % (name, key, number(params[key]), number(value)))
        if expected.model in RESISTORS:
            if found.body != "VEE":
                problems.append("%s: body %s, expected VEE" % (name, found.body or "missing"))
            for key, expected_value in (("m", 1), ("b", expected.b)):
                if params.get(key, expected_value) != expected_value:
                    problems.append("%s: %s %g, expected %g" % (name, key, params[key], expected_value))
    return problems


def compare(topology, devices):
    problems = []
    found = {}
    for device in devices:
        if device.name in found:
            problems.append("%s: appears twice" % device.name)
        found[device.name] = device
    expected = {device.name: device for device in topology.devices}
    for name, device in expected.items():
        if name not in found:
            problems.append("%s: missing from the netlist" % name)
        else:
            problems += device_differences(device, found[name])
    for name in found:
        if name not in expected:
            problems.append("%s: not in the topology" % name)
    if len(devices) != len(topology.devices):
        problems.append("device count %d, expected %d" % (len(devices), len(topology.devices)))
    if problems:
        raise XschemError("%s: netlist differs from the topology\n%s" % (topology.cell, "\n".join(problems)))


def compare_instances(topology, devices):
    """An array's netlist against its topology: one instance of each slice, on the walked nets."""
    problems = []
    found = {device.name: device for device in devices}
    if len(found) != len(devices):
        problems.append("an instance appears twice")
    for instance in topology.devices:
        # the reader drops the X that starts every element name
        device = found.pop(instance.name[1:], None)
        if device is None:
            problems.append("%s: missing from the netlist" % instance.name)
        elif device.model != instance.model:
            problems.append("%s: cell %s, expected %s" % (instance.name, device.model, instance.model))
        elif device.nets != instance.pin_nets():
            problems.append("%s: nets %s, expected %s" % (instance.name, " ".join(device.nets), " ".join(instance.pin_nets())))
    for name in found:
        problems.append("X%s: not in the topology" % name)
    if problems:
        raise XschemError("%s: netlist differs from the topology\n%s" % (topology.cell, "\n".join(problems)))
