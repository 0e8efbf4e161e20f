#!/usr/bin/env python3
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flint_divider import levels, spice, topology  # noqa: E402
from flint_divider import params as parameters  # noqa: E402

MODEL = "npn13g2"
SETTLE = 0.2e-9
ROOT = Path(__file__).resolve().parents[1]

# nodes of each element kind, after the name
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}


class NetlistError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list


@dataclass
class Transistor:
    name: str
    collector: str
    base: str
    emitter: str


@dataclass
class Stimulus:
    nets: str
    stop: float
    step: float
    sources: object


def latch_sources():
    def square(name, node, frequency, delay, high, low):
        period = 1 / frequency
        width = period / 2 - 20e-12
        return "%s %s 0 pulse({%s} {%s} %g 20p 20p %g %g)" % (name, node, low, high, delay, width, period)

    data_low, data_high = levels.DRIVE["A"]
    clock_low, clock_high = levels.DRIVE["B"]
    # data edges fall midway through a clock phase, so every one reaches the outputs
    return ["vcc vcc 0 {vdd}",
            "xbias vb 0 0 0 0 0 0 vcc 0 fd_bias_mirror",
            square("vd", "d", 5e9, 25e-12, data_high, data_low),
            square("vdn", "dn", 5e9, 25e-12, data_low, data_high),
            square("vck", "ck", 10e9, 0, clock_high, clock_low),
            square("vckn", "ckn", 10e9, 0, clock_low, clock_high)]


def square_10g(name, node, high, low):
    return "%s %s 0 pulse({%s} {%s} 0 20p 20p 30p 100p)" % (name, node, low, high)


def div2_sources():
    clock_low, clock_high = levels.DRIVE["B"]
    return ["vcc vcc 0 {vdd}",
            "xbias vb 0 0 0 0 0 0 vcc 0 fd_bias_mirror",
            square_10g("vck", "ck", clock_high, clock_low),
            square_10g("vckn", "ckn", clock_low, clock_high)]


def shift_sources():
    data_low, data_high = levels.DRIVE["A"]
    modulus = "((%s) + (%s)) / 2" % levels.DRIVE["B"]
    # the modulus pair only passes through and is held at level B
    return ["vcc vcc 0 {vdd}",
            "xbias vb 0 0 0 0 0 0 vcc 0 fd_bias_mirror",
            square_10g("va", "a", data_high, data_low),
            square_10g("van", "an", data_low, data_high),
            "vmp mp 0 {%s}" % modulus,
            "vmn mn 0 {%s}" % modulus]


def chain4_sources():
    data_low, data_high = levels.DRIVE["A"]
    passing = "((%s) + (%s)) / 2" % levels.DRIVE["B"]
    # the array holds its own bias cell; its clock and modulus pairs only pass through
    return ["vcc vcc 0 {vdd}",
            square_10g("vsp", "sp", data_high, data_low),
            square_10g("vsn", "sn", data_low, data_high)] + ["v%s %s 0 {%s}" % (net, net, passing)
                                                               for net in ("cp", "cn", "mp", "mn")]


def bias_sources():
    latch = topology.build(parameters.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml"))
    loads = parameters.load(ROOT / "cells/fd_bias_mirror/fd_bias_mirror.yaml").vb_loads
    tail = latch.device("QT")
    emitter = latch.device("RT")

    # a supply ramp is the fastest event that the bias cell sees
    lines = ["vcc vcc 0 pwl(0 0 0.1n 0 0.2n {vdd})",
             "vtail tail 0 {vdd - 2.4}"]
    for index in range(loads):
        lines += ["xtail%d tail vb e%d 0 npn13G2 Nx=%d" % (index, index, tail.nx),
                  "xemitter%d e%d 0 0 %s w=%g l=%g" % (index, index, emitter.model, emitter.w, emitter.l)]
    return lines


STIMULI = {
    "fd_ecl_latch": Stimulus("d dn ck ckn q qn qb qbn vb vcc 0", 2e-9, 1e-12, latch_sources),
    "fd_bias_mirror": Stimulus("vb 0 0 0 0 0 0 vcc 0", 1e-9, 1e-12, bias_sources),
    "fd_ecl_div2": Stimulus("ck ckn q qn qb qbn vb vcc 0", 2e-9, 1e-12, div2_sources),
    "fd_ef_shift": Stimulus("a an b bn mp mn vb vcc 0", 2e-9, 1e-12, shift_sources),
    "fd_ecl_chain4": Stimulus("sp sn cp cn mp mn q qn qb qbn vb vcc 0", 2e-9, 1e-12, chain4_sources),
}


def read_netlist(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError("line %d continues nothing" % number)
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    subckts = {}
    current = None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError("line %d: misplaced .subckt" % number)
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError("line %d: .ends outside a subcircuit" % number)
            subckts[current.name] = current
            current = None
        elif current is None:
            raise NetlistError("line %d: cannot read %r outside a subcircuit" % (number, line.strip()))
        else:
            current.elements.append(element(words, number))
    if current is not None:
        raise NetlistError("subcircuit %s has no .ends" % current.name)
    return subckts


def element(words, number):
    kind = words[0][0].lower()
    if kind == "x":
        terms = [word for word in words[1:] if "=" not in word]
        if len(terms) < 2 or any("=" in word for word in words[1:len(terms) + 1]):
            raise NetlistError("line %d: cannot read instance %s" % (number, words[0]))
        return words[0].lower(), [node.lower() for node in terms[:-1]], terms[-1].lower()
    if kind in NODE_COUNTS and len(words) > NODE_COUNTS[kind]:
        return words[0].lower(), [node.lower() for node in words[1:1 + NODE_COUNTS[kind]]], ""
    raise NetlistError("line %d: cannot read %r" % (number, " ".join(words)))


def transistors(subckts, cell, nets):
    if cell not in subckts:
        raise NetlistError("the netlist holds no subcircuit %s" % cell)
    top = subckts[cell]
    if len(nets) != len(top.ports):
        raise NetlistError("%s has %d ports, the testbench connects %d" % (cell, len(top.ports), len(nets)))
    found = []
    walk(subckts, top, dict(zip(top.ports, nets)), "xdut", "", found)
    if not found:
        raise NetlistError("%s holds no %s" % (cell, MODEL))
    return found


def walk(subckts, subckt, outside, path, prefix, found):
    uses = {}
    for _, nodes, _ in subckt.elements:
        for node in set(nodes):
            uses[node] = uses.get(node, 0) + 1

    def probe(node, instance, terminal):
        if node in outside:
            return outside[node]
        if uses.get(node, 0) < 2:
            raise NetlistError("%s%s: %s node %s reaches nothing else in %s"
                               % (prefix, instance, terminal, node, subckt.name))
        return "%s.%s" % (path, node)

    for name, nodes, model in subckt.elements:
        if model == MODEL:
            if len(nodes) != 4:
                raise NetlistError("%s%s: %s takes 4 nodes, got %d" % (prefix, name, MODEL, len(nodes)))
            found.append(Transistor(prefix + name, probe(nodes[0], name, "collector"),
                                    probe(nodes[1], name, "base"), probe(nodes[2], name, "emitter")))
        elif model in subckts:
            inner = subckts[model]
            if len(nodes) != len(inner.ports):
                raise NetlistError("%s%s: %s has %d ports, got %d"
                                   % (prefix, name, model, len(inner.ports), len(nodes)))
            mapping = {port: probe(node, name, "port") for port, node in zip(inner.ports, nodes)}
            walk(subckts, inner, mapping, "%s.%s" % (path, name), prefix + name + ".", found)


def voltage(net):
    return "0" if net == "0" else "v(%s)" % net


def deck(header, netlist, cell, stimulus, devices):
    lines = ["vce: every %s of %s" % (MODEL, cell),
             ".include %s" % header,
             ".include %s" % netlist]
    lines += stimulus.sources()
    lines += ["xdut %s %s" % (stimulus.nets, cell)]
    for index, device in enumerate(devices):
        lines.append("* vce%d %s c=%s b=%s e=%s" % (index, device.name, device.collector, device.base,
                                                   device.emitter))
    lines += [".control", "set num_threads=1",
              "tran %g %g 0 %g" % (stimulus.step, stimulus.stop, stimulus.step)]
    lines += list(spice.TRAN_END)
    for index, device in enumerate(devices):
        lines += ["let vce%d = %s - %s" % (index, voltage(device.collector), voltage(device.emitter)),
                  "meas tran vce%d_max max vce%d from=%g to=%g" % (index, index, SETTLE, stimulus.stop),
                  "let vce%d_start = vce%d[0]" % (index, index),
                  "echo \"vce%d_max_v = $&vce%d_max\"" % (index, index),
                  "echo \"vce%d_start_v = $&vce%d_start\"" % (index, index)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(header, netlist, cell, folder, stimulus=None):
    """Return each transistor with its largest VCE and its VCE at time zero."""
    stimulus = stimulus or STIMULI[cell]
    devices = transistors(read_netlist(Path(netlist).read_text()), cell, stimulus.nets.split())
    figures = spice.run(deck(header, netlist, cell, stimulus, devices), folder, "vce", stop=stimulus.stop)
    results = []
    for index, device in enumerate(devices):
        largest, start = spice.require(figures, ["vce%d_max_v" % index, "vce%d_start_v" % index],
                                       Path(folder) / "vce.cir")
        results.append((device, largest, start))
    return results


def largest(results):
    device, value, _ = max(results, key=lambda result: result[1])
    return device, value


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in STIMULI:
        raise NetlistError("usage: vce.py CELL, with CELL one of %s" % ", ".join(STIMULI))
    cell = sys.argv[1]
    results = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cell,
                      Path(os.environ.get("SIGNOFF_DIR", ".")))
    device, value = largest(results)
    print("vce_max_v = %.4f" % value)
    print("vce_device_count = %d" % len(results))
    print("vce: largest at %s" % device.name, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, NetlistError, parameters.ParamError, KeyError, OSError) as error:
        print("vce: %s" % error, file=sys.stderr)
        sys.exit(1)
