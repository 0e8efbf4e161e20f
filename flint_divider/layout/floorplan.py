from dataclasses import dataclass, field

# rows of one latch, bottom to top, left to right: the tail and the sinks on
# VB, the clock pair, the data pair with the shift resistors and the level-B
# followers, the hold pair with the level-A followers, the loads between them
# on the collector nodes and the collector resistors; the halves are mirror
# images, so the side-2 devices stand on the left
LATCH = (
    ("QSG2", "REG2", "QSF2", "REF2", "QT", "RT", "REF1", "QSF1", "REG1", "QSG1"),
    ("QC1", "QC2"),
    ("QG2", "RG2", "RF2", "QD1", "QD2", "RF1", "RG1", "QG1"),
    ("RC2", "QF2", "RL2", "QH1", "QH2", "RL1", "QF1", "RC1"),
)

# a latch without level-B stages, the master of fd_ecl_div2
LEVEL_B_DEVICES = ("QSG1", "REG1", "QSG2", "REG2", "QG1", "RG1", "RC1", "QG2", "RG2", "RC2")
LATCH_A = tuple(tuple(name for name in row if name not in LEVEL_B_DEVICES) for row in LATCH)

LEVEL_B = (
    ("QSG1", "REG1", "REG2", "QSG2"),
    ("RC1", "RG1", "QG1", "QG2", "RG2", "RC2"),
)

BIAS = (("QR", "RE"), ("RREF",))


@dataclass
class Group:
    """Devices placed as one block: a name prefix and the rows of the block."""
    prefix: str
    rows: tuple


@dataclass
class Floorplan:
    groups: list
    # nets held to one channel, by index from the bottom
    channels: dict = field(default_factory=dict)
    # nets whose tracks must not lie next to each other
    complements: list = field(default_factory=list)
    # a net of a later group that takes the track of a net of the first
    images: dict = field(default_factory=dict)


def latch_complements(prefix="", nets=None):
    """Complementary nets of one latch; nets maps its port names to the nets of the cell that holds it."""
    nets = nets or {}
    pairs = [("D", "DN"), ("CK", "CKN"), ("Q", "QN"), ("QB", "QBN"), ("XP", "XN"), ("ED", "EH")]
    return [tuple(sorted(nets.get(net, prefix + net) for net in pair)) for pair in pairs]


def with_copies(floorplan, topology):
    """Each copy that a topology draws in parallel stands beside its first device, on the outer side.

    The halves of a row are mirror images, so a copy goes left of a device in
    the left half of its row and right of one in the right half.
    """
    copies = {}
    for device in topology.devices:
        if device.part_of:
            copies.setdefault(device.part_of, []).append(device.name)
    for group in floorplan.groups:
        rows = []
        for row in group.rows:
            names = []
            for index, name in enumerate(row):
                extra = [copy[len(group.prefix):] for copy in copies.get(group.prefix + name, [])]
                names += list(reversed(extra)) + [name] if 2 * index + 1 < len(row) else [name] + extra
            rows.append(tuple(names))
        group.rows = tuple(rows)
    return floorplan


def plan(topology):
    return with_copies(rows_of(topology), topology)


def rows_of(topology):
    from ..topology import ecl_div2

    kind = topology.kind
    if kind == "ecl_latch":
        return Floorplan([Group("", LATCH)], channels={"D": 1, "DN": 1}, complements=latch_complements())
    if kind == "ecl_div2":
        images = {}
        for device in topology.devices:
            if device.name.startswith("M"):
                for net in device.nets.values():
                    if net.startswith("M") and net not in ecl_div2.MASTER.values():
                        images[net] = "S" + net[1:]
        complements = latch_complements("M", ecl_div2.MASTER) + latch_complements("S", ecl_div2.SLAVE)
        return Floorplan([Group("M", LATCH_A), Group("S", LATCH)], complements=sorted(set(complements)),
                         images=images)
    if kind == "ef_shift":
        return Floorplan([Group("", LEVEL_B)], complements=[("A", "AN"), ("B", "BN")])
    if kind == "bias_mirror":
        return Floorplan([Group("", BIAS)])
    raise KeyError("no floorplan for topology %s of %s" % (kind, topology.cell))
