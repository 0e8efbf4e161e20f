from . import template

# typical sheet resistance, end resistance and width offset of the kit's models
MODELS = {
    "rppd": {"rsh": 260.0, "rz": 35e-6, "dw": 0.006e-6, "wmin": 0.5e-6, "lmin": 0.5e-6},
    "rsil": {"rsh": 7.0, "rz": 4.5e-6, "dw": 0.01e-6, "wmin": 0.5e-6, "lmin": 0.5e-6},
}


def resistance(model, w, l):
    m = MODELS[model]
    return 2 * m["rz"] / w + m["rsh"] * l / (w + m["dw"])


def length_for(model, ohms, w):
    """Body length in metres that gives a resistance at the typical corner."""
    m = MODELS[model]
    body = ohms - 2 * m["rz"] / w
    l = body * (w + m["dw"]) / m["rsh"]
    l = template.snap(l * 1e6) * 1e-6
    if l < m["lmin"] - 1e-12:
        raise ValueError("%s of %.0f ohm at w = %.2f um needs l = %.3f um, below the kit's minimum"
                         % (model, ohms, w * 1e6, l * 1e6))
    return round(l, 12)
