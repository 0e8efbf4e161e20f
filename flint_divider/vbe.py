import bisect
import math
from pathlib import Path

from . import datatable

TABLE = Path(__file__).resolve().parent / "data" / "vbe_npn13g2.csv"
HEADER = "hbt,temp_c,ic_per_stripe_a,vbe_v,beta"
COLUMNS = HEADER.split(",")
HBTS = ("bcs", "typ", "wcs")
TEMPERATURES = (-40.0, 27.0, 125.0)

_tables = {}
_default = []


class VbeError(Exception):
    pass


class Curve:
    def __init__(self):
        self.currents = []
        self.vbe = []
        self.beta = []
        self.lines = []


class Table:
    def __init__(self, path, curves):
        self.path = path
        self.curves = curves
        self.currents = curves[(HBTS[0], TEMPERATURES[0])].currents

    def vbe(self, hbt, temp_c, ic_per_stripe):
        return self._lookup(hbt, temp_c, ic_per_stripe, "vbe")

    def beta(self, hbt, temp_c, ic_per_stripe):
        return self._lookup(hbt, temp_c, ic_per_stripe, "beta")

    def _lookup(self, hbt, temp_c, current, column):
        if hbt not in HBTS:
            raise VbeError("hbt %r is not one of %s" % (hbt, ", ".join(HBTS)))
        temperature = float(temp_c)
        if not TEMPERATURES[0] <= temperature <= TEMPERATURES[-1]:
            raise VbeError("%g C is outside the table's %g C to %g C"
                           % (temperature, TEMPERATURES[0], TEMPERATURES[-1]))
        current = float(current)
        if not self.currents[0] <= current <= self.currents[-1]:
            raise VbeError("%g A per stripe is outside the table's %g A to %g A"
                           % (current, self.currents[0], self.currents[-1]))

        if temperature in TEMPERATURES:
            return self._at(hbt, temperature, current, column)
        index = bisect.bisect(TEMPERATURES, temperature)
        cold, hot = TEMPERATURES[index - 1], TEMPERATURES[index]
        low = self._at(hbt, cold, current, column)
        high = self._at(hbt, hot, current, column)
        return low + (high - low) * (temperature - cold) / (hot - cold)

    def _at(self, hbt, temperature, current, column):
        curve = self.curves[(hbt, temperature)]
        values = getattr(curve, column)
        index = bisect.bisect_left(curve.currents, current)
        if curve.currents[index] == current:
            return values[index]
        below, above = curve.currents[index - 1], curve.currents[index]
        fraction = math.log(current / below) / math.log(above / below)
        return values[index - 1] + (values[index] - values[index - 1]) * fraction


def _parse(path):
    lines = datatable.read_lines(path, VbeError)

    # comment lines may precede the header only
    number = 0
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if number == len(lines):
        raise VbeError("%s, line %d: the table ends before its header" % (path, number))
    if lines[number].strip() != HEADER:
        raise VbeError("%s, line %d: expected the header %s" % (path, number + 1, HEADER))

    curves = {}
    for number, line in enumerate(lines[number + 1:], number + 2):
        where = "%s, line %d" % (path, number)
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(COLUMNS):
            raise VbeError("%s: %d fields, expected %d" % (where, len(fields), len(COLUMNS)))
        hbt = fields[0]
        if hbt not in HBTS:
            raise VbeError("%s: hbt %r is not one of %s" % (where, hbt, ", ".join(HBTS)))
        temperature, current, vbe, beta = (datatable.number(text, column, where, VbeError)
                                           for text, column in zip(fields[1:], COLUMNS[1:]))
        if temperature not in TEMPERATURES:
            known = ", ".join("%g" % value for value in TEMPERATURES)
            raise VbeError("%s: temperature %g C is not one of %s" % (where, temperature, known))
        if current <= 0 or beta <= 0:
            raise VbeError("%s: current and beta must be positive" % where)

        curve = curves.setdefault((hbt, temperature), Curve())
        if curve.currents and current <= curve.currents[-1]:
            raise VbeError("%s: current %g A does not follow %g A" % (where, current, curve.currents[-1]))
        if curve.vbe and vbe <= curve.vbe[-1]:
            raise VbeError("%s: VBE %g V does not rise from %g V" % (where, vbe, curve.vbe[-1]))
        curve.currents.append(current)
        curve.vbe.append(vbe)
        curve.beta.append(beta)
        curve.lines.append(number)

    end = "%s, line %d (end of table)" % (path, len(lines))
    reference = None
    for hbt in HBTS:
        for temperature in TEMPERATURES:
            curve = curves.get((hbt, temperature))
            if curve is None:
                raise VbeError("%s: no rows for hbt %s at %g C" % (end, hbt, temperature))
            if len(curve.currents) < 2:
                raise VbeError("%s: hbt %s at %g C has fewer than two rows" % (end, hbt, temperature))
            if reference is None:
                reference = curve
            elif curve.currents != reference.currents:
                raise VbeError("%s, line %d: hbt %s at %g C lists other currents than hbt %s at %g C"
                               % (path, curve.lines[0], hbt, temperature, HBTS[0], TEMPERATURES[0]))
    return Table(path, curves)


def load(path=None):
    """The VBE table, read once per path and validated."""
    if path is None and _default:
        return _default[0]
    key = str(Path(path or TABLE).resolve())
    if key not in _tables:
        _tables[key] = _parse(path or TABLE)
    if path is None:
        _default.append(_tables[key])
    return _tables[key]


def vbe(hbt, temp_c, ic_per_stripe):
    return load().vbe(hbt, temp_c, ic_per_stripe)


def beta(hbt, temp_c, ic_per_stripe):
    return load().beta(hbt, temp_c, ic_per_stripe)
