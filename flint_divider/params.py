import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

PROJECT = Path(__file__).resolve().parents[1]

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
RESISTORS = ("rppd", "rsil")
# Nx of one npn13G2; a role of more is drawn as equal devices in parallel, two at most
NX_RANGE = (1, 10)
PARALLEL_MAX = 2
CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")

# signed supplies: the only values a parameter set may state
SIGNED_SUPPLY = {"ecl": 3.3, "tspc": 1.2}

ECL_LATCH_ROLES = ("data", "hold", "clock", "tail", "follower", "sink")
BIAS_ROLES = ("reference",)

# the latch and every cell built of latch copies
LATCH_KEYS = {
    "tail_current": "A",
    "swing": "V",
    "nx": ECL_LATCH_ROLES,
    "resistor": None,
    "follower_current": "A",
    "supply": "V",
    "filter_drop": "V",
}

# keyed by topology, so that a cell of a new name can reuse a circuit
SCHEMA = {
    "ecl_latch": {"domain": "ecl", "keys": LATCH_KEYS},
    "ecl_div2": {"domain": "ecl", "keys": LATCH_KEYS},
    "ef_shift": {
        "domain": "ecl",
        "keys": {
            "follower_current": "A",
            "nx": ("follower", "sink"),
            "resistor": None,
            "supply": "V",
            "filter_drop": "V",
        },
    },
    "bias_mirror": {
        "domain": "ecl",
        "keys": {
            "tail_current": "A",
            "nx": BIAS_ROLES,
            "resistor": None,
            "supply": "V",
            "vb_loads": "count",
        },
    },

    # arrays: slices abutted left to right, each with its own parameter set under cells/
    "ecl_chain4": {
        "domain": "ecl",
        "kind": "array",
        "keys": {
            "supply": "V",
            "slices": "cells",
        },
    },
}


class ParamError(Exception):
    def __init__(self, path, key, message):
        self.path = str(path)
        self.key = key
        self.message = message
        super().__init__("%s: %s: %s" % (self.path, key, message))


@dataclass
class Params:
    cell: str
    topology: str
    path: str
    domain: str
    supply: float
    resistor: str = "rppd"
    tail_current: float = 0.0
    follower_current: float = 0.0
    swing: float = 0.0
    filter_drop: float = 0.0
    nx: dict = field(default_factory=dict)
    vb_loads: int = 0
    kind: str = "slice"
    slices: list = field(default_factory=list)

    @property
    def is_array(self):
        return self.kind == "array"


def parse_quantity(text, unit, path, key):
    if isinstance(text, bool) or not isinstance(text, (str, int, float)):
        raise ParamError(path, key, "expected a value in %s, got %r" % (unit, text))
    if not isinstance(text, str):
        raise ParamError(path, key, "a unit is required, such as '%s'" % ("0.25 m" + unit))
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumk]?)([A-Za-z]+)\s*", text)
    if not match:
        raise ParamError(path, key, "cannot read %r as a value in %s" % (text, unit))
    number, prefix, found = match.groups()
    if found != unit:
        raise ParamError(path, key, "wrong unit %r, expected %s" % (found, unit))
    value = float(number) * PREFIXES[prefix]
    if value <= 0:
        raise ParamError(path, key, "must be positive, got %r" % text)
    return value


def split_nx(nx):
    """The count and Nx of the fewest npn13G2 devices in parallel that draw a total Nx."""
    count = -(-nx // NX_RANGE[1])
    return count, nx // count


def parse_nx(value, roles, path):
    if not isinstance(value, dict):
        raise ParamError(path, "nx", "expected a map of role to Nx")
    for role in value:
        if role not in roles:
            raise ParamError(path, "nx.%s" % role, "unknown role, expected one of %s" % ", ".join(roles))
    result = {}
    for role in roles:
        key = "nx.%s" % role
        if role not in value:
            raise ParamError(path, key, "missing")
        count = value[role]
        if isinstance(count, bool) or not isinstance(count, int):
            raise ParamError(path, key, "Nx must be a whole number, got %r" % (count,))
        if not NX_RANGE[0] <= count <= NX_RANGE[1] * PARALLEL_MAX:
            raise ParamError(path, key, "Nx %d is outside %d to %d" % (count, NX_RANGE[0], NX_RANGE[1] * PARALLEL_MAX))
        devices, each = split_nx(count)
        if devices * each != count:
            raise ParamError(path, key, "Nx %d is above %d and does not split into equal devices in parallel"
                             % (count, NX_RANGE[1]))
        result[role] = count
    return result


def parse_slices(value, domain, path):
    if not isinstance(value, list) or not value:
        raise ParamError(path, "slices", "expected a list of slice cells, left to right")
    for position, name in enumerate(value, start=1):
        if not isinstance(name, str) or not CELL_NAME.fullmatch(name) or not slice_source(name).is_file():
            raise ParamError(path, "slices", "slice %d: unknown cell %r, with no parameter set under cells/"
                             % (position, name))
        try:
            inner = read_mapping(slice_source(name))
        except ParamError as error:
            raise ParamError(path, "slices", "slice %d: %s" % (position, error))
        schema = SCHEMA.get(inner.get("topology"))
        if schema is None:
            raise ParamError(path, "slices", "slice %d: %s states no known topology" % (position, name))
        if schema.get("kind") == "array":
            raise ParamError(path, "slices", "slice %d: %s is an array, not a slice" % (position, name))
        if schema["domain"] != domain:
            raise ParamError(path, "slices", "slice %d: %s is a %s cell in an %s array"
                             % (position, name, schema["domain"], domain))
    common_drop(value, path)
    return list(value)


def common_drop(slices, path):
    """The supply filter drop that every filtered slice of an array states, refused where two differ."""
    drops = []
    for position, name in enumerate(slices, start=1):
        source = slice_source(name)
        inner = read_mapping(source)
        if "filter_drop" not in SCHEMA[inner["topology"]]["keys"]:
            continue
        if "filter_drop" not in inner:
            raise ParamError(path, "filter_drop", "slice %d: %s states no filter_drop" % (position, name))
        try:
            drop = parse_quantity(inner["filter_drop"], "V", source, "filter_drop")
        except ParamError as error:
            raise ParamError(path, "filter_drop", "slice %d: %s" % (position, error))
        drops.append((position, name, drop))
    if any(abs(drop - drops[0][2]) > 1e-12 for _, _, drop in drops):
        stated = ", ".join("slice %d (%s) %g mV" % (position, name, drop * 1e3) for position, name, drop in drops)
        raise ParamError(path, "filter_drop", "every filtered slice of an array must drop the same, but %s" % stated)
    return drops[0][2] if drops else None


def slice_source(cell):
    return PROJECT / "cells" / cell / (cell + ".yaml")


def duplicate_keys(node, prefix=""):
    """Keys written twice in any mapping of a composed YAML document, with their lines."""
    if isinstance(node, yaml.MappingNode):
        seen = {}
        for key_node, value_node in node.value:
            key = prefix + str(key_node.value)
            line = key_node.start_mark.line + 1
            if key in seen:
                yield key, seen[key], line
            else:
                seen[key] = line
            yield from duplicate_keys(value_node, key + ".")
    elif isinstance(node, yaml.SequenceNode):
        for item in node.value:
            yield from duplicate_keys(item, prefix)


def yaml_problem(error):
    mark = getattr(error, "problem_mark", None)
    words = " ".join(part for part in (getattr(error, "context", None), getattr(error, "problem", None)) if part)
    words = words or str(error).splitlines()[0]
    if mark is None:
        return "not valid YAML: %s" % words
    return "not valid YAML at line %d, column %d: %s" % (mark.line + 1, mark.column + 1, words)


def read_mapping(path):
    """The top-level map of a parameter set, refused when it is not valid YAML or repeats a key."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError(path, "file", "cannot read: %s" % error.strerror)
    try:
        node = yaml.compose(text, Loader=yaml.SafeLoader)
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise ParamError(path, "file", yaml_problem(error))
    for key, first, second in duplicate_keys(node):
        raise ParamError(path, key, "written twice, at lines %d and %d" % (first, second))
    if not isinstance(data, dict):
        raise ParamError(path, "file", "expected a map of keys")
    return data


def load(path):
    path = Path(path)
    data = read_mapping(path)
    cell = data.get("cell")
    if cell is None:
        raise ParamError(path, "cell", "missing")
    if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell):
        raise ParamError(path, "cell", "%r is no cell name (lower-case letters, digits and underscores)" % (cell,))
    if path.stem != cell:
        raise ParamError(path, "cell", "file is named %s but states cell %s" % (path.stem, cell))
    kind = data.get("topology")
    if kind is None:
        raise ParamError(path, "topology", "missing")
    if kind not in SCHEMA:
        raise ParamError(path, "topology", "unknown topology %r, expected one of %s" % (kind, ", ".join(SCHEMA)))
    schema = SCHEMA[kind]
    keys = schema["keys"]
    for key in data:
        if key not in ("cell", "topology") and key not in keys:
            raise ParamError(path, key, "unknown key")
    for key in keys:
        if key not in data:
            raise ParamError(path, key, "missing")

    domain = schema["domain"]
    values = {}
    for key, unit in keys.items():
        raw = data[key]
        if key == "nx":
            values[key] = parse_nx(raw, unit, path)
        elif unit == "cells":
            values[key] = parse_slices(raw, schema["domain"], path)
        elif unit == "count":
            if isinstance(raw, bool) or not isinstance(raw, int) or raw < 1:
                raise ParamError(path, key, "expected a whole number of at least 1, got %r" % (raw,))
            values[key] = raw
        elif key == "resistor":
            if raw not in RESISTORS:
                raise ParamError(path, key, "resistor %r is not one of %s" % (raw, ", ".join(RESISTORS)))
            values[key] = raw
        else:
            values[key] = parse_quantity(raw, unit, path, key)

    signed = SIGNED_SUPPLY[domain]
    if abs(values["supply"] - signed) > 1e-9:
        raise ParamError(path, "supply", "only %.1f V is signed, got %s" % (signed, data["supply"]))

    return Params(cell=cell, topology=kind, path=str(path), domain=domain, kind=schema.get("kind", "slice"), **values)
