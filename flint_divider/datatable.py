import math
from pathlib import Path


def read_lines(path, error):
    """Lines of a committed data table; a file that cannot be read raises error."""
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise error("%s: cannot be read: %s" % (path, problem))


def number(text, column, where, error):
    """A finite float from one field of a data table; anything else raises error."""
    try:
        value = float(text)
    except ValueError:
        raise error("%s: %r in column %s is not a number" % (where, text, column))
    if not math.isfinite(value):
        raise error("%s: %s in column %s is not finite" % (where, text, column))
    return value
