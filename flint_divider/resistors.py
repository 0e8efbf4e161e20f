from . import template

# sheet resistance per corner, end resistance, width offset (subcircuit and
# model offsets added) and temperature
# coefficients of the kit's resistor models (body tc1, tc2; end tc1rc, tc2rc)
# a bend counts as 2 / kappa of the subcircuit's width (w + bend_dw) plus the
# poly space ps between legs, which the kit's symbols leave at its default
MODELS = {
    "rppd": {"rsh": {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}, "rz": 35e-6, "dw": 0.012e-6,
             "tc": (170e-6, 0.4e-6), "tcrc": (-950e-6, 0.0), "wmin": 0.5e-6, "lmin": 0.5e-6,
             "kappa": 1.85, "bend_dw": 0.006e-6, "ps": 0.18e-6},
    "rsil": {"rsh": {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}, "rz": 4.5e-6, "dw": 0.02e-6,
             "tc": (3100e-6, 0.3e-6), "tcrc": (3100e-6, 0.3e-6), "wmin": 0.5e-6, "lmin": 0.5e-6,
             "kappa": 1.85, "bend_dw": 0.01e-6, "ps": 0.18e-6},
}
TNOM = 27.0


def bend_length(model, w, space=None):
    """Body length in metres that the kit's model counts for one bend."""
    m = MODELS[model]
    return 2 / m["kappa"] * (w + m["bend_dw"]) + (m["ps"] if space is None else space)


def resistance(model, w, l, corner="typ", temp=TNOM, bends=0, space=None):
    """Resistance of a resistor of bends + 1 legs of length l, space apart (the model's default ps if None)."""
    m = MODELS[model]
    delta = temp - TNOM
    length = (bends + 1) * l + bends * bend_length(model, w, space)
    body = m["rsh"][corner] * length / (w + m["dw"]) * (1 + m["tc"][0] * delta + m["tc"][1] * delta ** 2)
    ends = 2 * m["rz"] / w * (1 + m["tcrc"][0] * delta + m["tcrc"][1] * delta ** 2)
    return body + ends


def body_length(model, ohms, w, bends=0):
    """Length in metres of each of the bends + 1 legs that give a resistance at the typical corner and 27 C, on the grid.

    The length is not bounded, and it can be negative where the heads alone exceed the value.
    """
    m = MODELS[model]
    body = ohms - 2 * m["rz"] / w
    length = body * (w + m["dw"]) / m["rsh"]["typ"]
    l = (length - bends * bend_length(model, w)) / (bends + 1)
    return round(template.snap(l * 1e6) * 1e-6, 12)


def short_of_minimum(model, ohms, w, l):
    """Why a body length is below the kit's minimum, or None."""
    if l < MODELS[model]["lmin"] - 1e-12:
        return ("%s of %.0f ohm at w = %.2f um needs l = %.3f um, below the kit's minimum of %.2f um"
                % (model, ohms, w * 1e6, l * 1e6, MODELS[model]["lmin"] * 1e6))
    return None


def length_for(model, ohms, w):
    l = body_length(model, ohms, w)
    problem = short_of_minimum(model, ohms, w, l)
    if problem:
        raise ValueError(problem)
    return l
