# logic levels of the current-mode cells, as expressions of the corner
# parameters vdd and vbe; signoff/ecl.toml states the same and a test holds
# the two equal

DRIVE = {
    "A": ("vdd - vbe - 0.12", "vdd - vbe + 0.035"),
    "B": ("vdd - 2 * vbe - 0.09", "vdd - 2 * vbe + 0.065"),
}

# highest zero and lowest one of an output
THRESHOLD = {
    "A": ("vdd - vbe - 0.07", "vdd - vbe - 0.035"),
    "B": ("vdd - 2 * vbe - 0.015", "vdd - 2 * vbe + 0.005"),
}
