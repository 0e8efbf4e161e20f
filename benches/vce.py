#!/usr/bin/env python3
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flint_divider import levels, spice, template, topology  # noqa: E402
from flint_divider import params as parameters  # noqa: E402
from flint_divider.topology import ecl_div2, ecl_latch, stages, supply_filter  # noqa: E402

MODEL = "npn13g2"
SETTLE = 0.2e-9

# nodes of each element kind, after the name
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}

# clock steps, from the highest rate of the count rows down, so that a divider
# that missed edges at 10 GHz ends on the slowest rate with its state resolved
RATES = (10e9, 8e9, 6e9, 5e9, 4e9, 3e9, 2e9)
ARRAY_RATE = 10e9
ARRAY_CYCLES = 20

# at 125 C the 10 GHz burst can leave the array's dividers near their
# metastable point, so four slow cycles resolve them before the level read
SLOWEST = 2e9
ARRAY_SLOW = 4

# data edge positions, one per clock cycle
POSITIONS = 8

EDGE = 20e-12
STEP = 2e-12

# the inputs are held still at the end, and the levels are read in the last
# 0.3 ns, where no edge is left to overshoot. With 0.15 mA followers the
# extracted fd_ecl_chain4 at ss, 125 C and 3.135 V still moved by 2.3 mV in
# that window after a hold of 1.2 ns, and settled within 2 mV after 2 ns.
HOLD = 2.0e-9
HOLD_EDGE = 0.1e-9
LEVEL_WINDOW = 0.3e-9

# bound of the data pair's high base against the cell's own Q high
LEVEL_BOUND = 0.01

# a level window in which a level moves more than this is not settled
SETTLED = 2e-3

# base drive of the replica switches, 0.4 V apart so that each pair switches fully
SWITCH_LEVELS = ("vdd - 1.1", "vdd - 0.7")


class NetlistError(Exception):
    pass


class LevelError(Exception):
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
    sources: list
    # the data pair and the cell's own output pair, whose high levels are compared
    data: tuple = ()
    outputs: tuple = ()
    levels_from: float = 0.0
    # for an array: level windows in both phases of the output latch, and its
    # clock pair, which is negative while that latch is transparent
    windows: tuple = ()
    holding: tuple = ()

    def level_windows(self):
        return self.windows or ((self.levels_from, self.stop),)


# stepped clock and data

def clock_cycles(segments, start):
    """Start and period of every clock cycle, for segments of a rate and a count of cycles."""
    cycles = []
    time = start
    for rate, count in segments:
        for _ in range(count):
            cycles.append((time, 1 / rate))
            time += 1 / rate
    return cycles, time


def square_points(cycles, hold):
    """A clock or input that rises at the start of every cycle and is held high from hold on."""
    points = [(0.0, 0)]
    for start, period in cycles:
        points += [(start, 0), (start + EDGE, 1), (start + period / 2, 1), (start + period / 2 + EDGE, 0)]
    return points + [(hold, 0), (hold + EDGE, 1)]


def data_points(cycles, hold):
    """The data toggles once per cycle, and its edge moves an eighth of the period earlier each cycle.

    Eight positions an eighth apart put four edges in each clock phase, whatever delay the replica
    stages add, and stepping backwards keeps every edge a good part of a period from the next.
    """
    points = [(0.0, 0)]
    level = 0
    for index, (start, period) in enumerate(cycles):
        slot = POSITIONS - 1 - index % POSITIONS
        time = start + (slot + 0.5) / POSITIONS * period
        points += [(time, level), (time + EDGE, 1 - level)]
        level = 1 - level
    if level == 0:
        points += [(hold + HOLD_EDGE, 0), (hold + HOLD_EDGE + EDGE, 1)]
    return points


def pwl(name, node, points, invert=False):
    values = tuple(reversed(SWITCH_LEVELS)) if invert else SWITCH_LEVELS
    corners = ["%.12g {%s}" % (time, values[logic]) for time, logic in points]
    lines = ["%s %s 0 pwl(" % (name, node)]
    for first in range(0, len(corners), 4):
        lines.append("+ " + " ".join(corners[first:first + 4]))
    lines.append("+ )")
    return lines


# replica stages

def switch(params, prefix, bases, collectors):
    """Current switch of the cell's own loads, data pair and tail, whose collectors follow their own bases."""
    values = ecl_latch.derived_values(params)
    emitter, tail = prefix + "E", prefix + "NT"
    devices = []
    for side, base, collector, other in zip("12", bases, collectors, reversed(collectors)):
        devices += [stages.res(params, prefix + "RL" + side, "VCCF", collector, "load", values["load_ohm"],
                               ecl_latch.LOAD_WIDTH, prefix),
                    stages.npn(prefix + "QP" + side, other, base, emitter, "data", params.nx["data"], prefix)]
    return devices + [
        stages.npn(prefix + "QT", emitter, "VB", tail, "tail", params.nx["tail"], prefix),
        stages.res(params, prefix + "RT", tail, "VEE", "emitter", values["tail_emitter_ohm"], ecl_latch.EMITTER_WIDTH,
                   prefix)]


def replica(switch_set, stage_set, prefix, bases, outputs, level):
    """Devices that drive an input pair at level A through the followers, or at level B behind them."""
    collectors = [prefix + "X1", prefix + "X2"]
    followers = outputs if level == "A" else [prefix + "A1", prefix + "A2"]
    devices = switch(switch_set, prefix, bases, collectors)
    for side, collector, output in zip("12", collectors, followers):
        devices += stages.level_a_follower(stage_set, prefix, side, collector, output)
    if level == "B":
        for side, base, output in zip("12", followers, outputs):
            devices += stages.level_b_stage(stage_set, prefix, side, base, output)
    # npn13G2 devices in parallel and bent resistors, as the cell draws them
    return filtered(switch_set, prefix, topology.drawn(devices, template.TALL_ROW_RESISTOR))


def filtered(switch_set, prefix, devices):
    """A replica behind a supply filter of its own.

    Its resistor drops the set's filter_drop with the replica's own current,
    and its capacitor is that of the set's own cell, so that the replica's
    levels are those of a filtered slice.
    """
    capacitor = topology.build(switch_set).device(supply_filter.CAPACITOR_NAME)
    result = []
    for device in devices + supply_filter.filter_devices(switch_set, devices):
        nets = {pin: prefix + net if net == "VCCF" else net for pin, net in device.nets.items()}
        name = prefix + device.name if device.name in supply_filter.NAMES else device.name
        result.append(replace(device, name=name, nets=nets))
        if device.model == supply_filter.CAPACITOR:
            result[-1] = replace(result[-1], w=capacitor.w, l=capacitor.l)
    return result


def instance(device):
    nets = {"VCC": "vcc", "VEE": "0", "VB": "replica_vb"}
    pins = " ".join(nets.get(net, net).lower() for net in device.pin_nets())
    if device.model == "npn13G2":
        return "x%s %s npn13G2 Nx=%d" % (device.name.lower(), pins, device.nx)
    if device.model == supply_filter.CAPACITOR:
        return "x%s %s %s w=%g l=%g m=1" % (device.name.lower(), pins, device.model, device.w, device.l)
    return "x%s %s 0 %s w=%g l=%g b=%d" % (device.name.lower(), pins, device.model, device.w, device.l, device.b)


def driven(switch_set, stage_set, prefix, points, outputs, level):
    """Ideal sources on the replica's pair, and the replica itself."""
    bases = [prefix + "p", prefix + "n"]
    lines = pwl("v%sp" % prefix, bases[0], points) + pwl("v%sn" % prefix, bases[1], points, invert=True)
    return lines + [instance(device) for device in replica(switch_set, stage_set, prefix, bases, outputs, level)]


def own_set(cell):
    return parameters.load(parameters.slice_source(cell))


# the replica has a bias cell of its own, so the cell under test keeps its VB load
SUPPLY = ["vcc vcc 0 {vdd}", "xbias_replica replica_vb 0 0 0 0 0 0 vcc 0 fd_bias_mirror"]
BIAS = ["xbias vb 0 0 0 0 0 0 vcc 0 fd_bias_mirror"]


def passing(nets):
    # pass-through pairs reach no device, so any level serves
    middle = "((%s) + (%s)) / 2" % levels.DRIVE["B"]
    return ["v%s %s 0 {%s}" % (net, net, middle) for net in nets]


def stepped(segments):
    cycles, hold = clock_cycles(segments, SETTLE)
    return cycles, hold, hold + HOLD


def latch_stimulus(rates=RATES, data_offset=0.0, latch=None):
    """fd_ecl_latch, or a variant's parameter set, with the clock stepped through rates and the data edges
    through both phases.

    data_offset moves the data pair off the replica's level, for the bench's own test.
    """
    latch = latch or own_set("fd_ecl_latch")
    cycles, hold, stop = stepped([(rate, POSITIONS) for rate in rates])
    clock, data = square_points(cycles, hold), data_points(cycles, hold)
    followers = ("d", "dn")
    lines = list(SUPPLY + BIAS)
    if data_offset:
        followers = ("data_d", "data_dn")
        lines += ["voffset d data_d %g" % data_offset, "voffsetn dn data_dn %g" % data_offset]
    lines += driven(latch, latch, "data_", data, followers, "A")
    lines += driven(latch, latch, "clock_", clock, ("ck", "ckn"), "B")
    return Stimulus("d dn ck ckn q qn qb qbn vb vcc 0", stop, STEP, lines, ("d", "dn"), ("q", "qn"),
                    stop - LEVEL_WINDOW)


def div2_stimulus(rates=RATES, divider=None):
    divider = divider or own_set("fd_ecl_div2")
    cycles, hold, stop = stepped([(rate, POSITIONS) for rate in rates])
    clock = square_points(cycles, hold)
    lines = SUPPLY + BIAS + driven(divider, divider, "clock_", clock, ("ck", "ckn"), "B")
    # the slave's data pair is driven by the master's outputs, the one data pair not fed from Q itself
    data = tuple("xdut." + ecl_div2.SLAVE[pin].lower() for pin in ("D", "DN"))
    return Stimulus("ck ckn q qn qb qbn vb vcc 0", stop, STEP, lines, data, ("q", "qn"), stop - LEVEL_WINDOW)


def shift_stimulus(rates=RATES):
    # the shifter has no current switch of its own, so its input comes from the latch's
    cycles, hold, stop = stepped([(rate, POSITIONS) for rate in rates])
    wave = square_points(cycles, hold)
    lines = SUPPLY + BIAS + driven(own_set("fd_ecl_latch"), own_set("fd_ef_shift"), "input_", wave, ("a", "an"), "A")
    return Stimulus("a an b bn mp mn vb vcc 0", stop, STEP, lines + passing(("mp", "mn")))


def chain4_stimulus(rate=ARRAY_RATE, count=ARRAY_CYCLES, slow=ARRAY_SLOW):
    # the array's Q comes out of its last divider, so the replica copies that slice
    chain = own_set("fd_ecl_chain4")
    last = own_set(chain.slices[-1])
    cycles, hold, first_stop = stepped([(rate, count), (SLOWEST, slow)])

    # the burst leaves the last divider in either clock phase, and its slave's Q high is 6 to 7 mV lower
    # while it holds, because Q then feeds the hold pair's base current; one more input cycle flips the
    # phase, and the level is judged where the slave is transparent, as the replica's output and the
    # latch bench's Q carry no hold pair
    extra = first_stop
    half = 0.5 / SLOWEST
    wave = square_points(cycles, hold) + [(extra, 1), (extra + EDGE, 0), (extra + half, 0), (extra + half + EDGE, 1)]
    stop = extra + half + HOLD
    lines = SUPPLY + driven(last, last, "input_", wave, ("sp", "sn"), "A") + passing(("cp", "cn", "mp", "mn"))
    first_divider = "x%d_" % (len(chain.slices) - 1)
    return Stimulus("sp sn cp cn mp mn q qn qb qbn vb vcc 0", stop, STEP, lines, ("sp", "sn"), ("q", "qn"),
                    stop - LEVEL_WINDOW,
                    windows=((first_stop - LEVEL_WINDOW, first_stop), (stop - LEVEL_WINDOW, stop)),
                    holding=("xdut." + first_divider + "qb", "xdut." + first_divider + "qbn"))


def bias_stimulus():
    latch = topology.build(own_set("fd_ecl_latch"))
    loads = own_set("fd_bias_mirror").vb_loads
    tail = latch.device("QT")
    emitter = latch.device("RT")

    # a supply ramp is the fastest event that the bias cell sees
    lines = ["vcc vcc 0 pwl(0 0 0.1n 0 0.2n {vdd})",
             "vtail tail 0 {vdd - 2.4}"]
    for index in range(loads):
        lines += ["xtail%d tail vb e%d 0 npn13G2 Nx=%d" % (index, index, tail.nx),
                  "xemitter%d e%d 0 0 %s w=%g l=%g" % (index, index, emitter.model, emitter.w, emitter.l)]
    return Stimulus("vb 0 0 0 0 0 0 vcc 0", 1e-9, 1e-12, lines)


STIMULI = {
    "fd_ecl_latch": latch_stimulus,
    "fd_bias_mirror": bias_stimulus,
    "fd_ecl_div2": div2_stimulus,
    "fd_ef_shift": shift_stimulus,
    "fd_ecl_chain4": chain4_stimulus,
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
    lines += stimulus.sources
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
    for number, (start, stop) in enumerate(stimulus.level_windows()):
        window = "from=%g to=%g" % (start, stop)
        prefix = window_prefix(number)
        for index, net in enumerate(stimulus.data + stimulus.outputs):
            name = "%slevel%d" % (prefix, index)
            lines += ["meas tran %s avg %s %s" % (name, voltage(net), window),
                      "meas tran %s_pp pp %s %s" % (name, voltage(net), window),
                      "echo \"%s_v = $&%s\"" % (name, name),
                      "echo \"%s_pp_v = $&%s_pp\"" % (name, name)]
        if stimulus.holding:
            name = "%sholding" % prefix
            lines += ["let %s = %s - %s" % (name, voltage(stimulus.holding[0]), voltage(stimulus.holding[1])),
                      "meas tran %s_avg avg %s %s" % (name, name, window),
                      "echo \"%s_v = $&%s_avg\"" % (name, name)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def window_prefix(number):
    return "w%d_" % number if number else ""


def transparent_window(figures, count, path):
    """The one level window in which the output latch is transparent, by the sign of its clock pair."""
    found = []
    for number in range(count):
        (value,) = spice.require(figures, ["%sholding_v" % window_prefix(number)], path)
        if value < 0:
            found.append(number)
    if len(found) != 1:
        raise spice.SimulationError("%s: the output latch is transparent in %d of %d level windows, expected "
                                    "exactly one" % (path, len(found), count))
    return found[0]


def high_level(figures, first, nets, path, prefix=""):
    """The level of the higher net of a pair, which must have settled in the window."""
    found = []
    for index, net in enumerate(nets, first):
        level, spread = spice.require(figures, ["%slevel%d_v" % (prefix, index), "%slevel%d_pp_v" % (prefix, index)],
                                      path)
        if spread > SETTLED:
            raise spice.SimulationError("%s: v(%s) moves by %.1f mV in the level window" % (path, net, spread * 1e3))
        found.append(level)
    return max(found)


def measure(header, netlist, cell, folder, stimulus=None):
    """Each transistor with its largest VCE and its VCE at time zero, and the high levels of the data pair
    and the output pair (None for a cell without a data pair)."""
    stimulus = stimulus or STIMULI[cell]()
    devices = transistors(read_netlist(Path(netlist).read_text()), cell, stimulus.nets.split())
    figures = spice.run(deck(header, netlist, cell, stimulus, devices), folder, "vce", stop=stimulus.stop)
    path = Path(folder) / "vce.cir"
    results = []
    for index, device in enumerate(devices):
        largest, start = spice.require(figures, ["vce%d_max_v" % index, "vce%d_start_v" % index], path)
        results.append((device, largest, start))
    pair_levels = None
    if stimulus.data:
        prefix = ""
        if stimulus.holding:
            count = len(stimulus.level_windows())
            chosen = transparent_window(figures, count, path)
            prefix = window_prefix(chosen)
            held = window_prefix((chosen + 1) % count)
            print("q_high_holding_v = %.4f" % high_level(figures, len(stimulus.data), stimulus.outputs, path, held))
        pair_levels = (high_level(figures, 0, stimulus.data, path, prefix),
                       high_level(figures, len(stimulus.data), stimulus.outputs, path, prefix))
    return results, pair_levels


def largest(results):
    device, value, _ = max(results, key=lambda result: result[1])
    return device, value


def level_error(data_high, q_high):
    error = data_high - q_high
    if abs(error) > LEVEL_BOUND:
        raise LevelError("the data pair's high base sits %.1f mV from the cell's own Q high, past %.0f mV"
                         % (error * 1e3, LEVEL_BOUND * 1e3))
    return error


def report(header, netlist, cell, folder, stimulus=None):
    results, pair_levels = measure(header, netlist, cell, folder, stimulus)
    device, value = largest(results)
    print("vce_max_v = %.4f" % value)
    print("vce_device_count = %d" % len(results))
    print("vce: largest at %s" % device.name, file=sys.stderr)
    if pair_levels:
        data_high, q_high = pair_levels
        print("data_high_v = %.4f" % data_high)
        print("q_high_v = %.4f" % q_high)
        print("level_error_v = %.4f" % (data_high - q_high))
        level_error(data_high, q_high)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in STIMULI:
        raise NetlistError("usage: vce.py CELL, with CELL one of %s" % ", ".join(STIMULI))
    report(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], sys.argv[1],
           Path(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, NetlistError, LevelError, parameters.ParamError, KeyError, OSError) as error:
        print("vce: %s" % error, file=sys.stderr)
        sys.exit(1)
