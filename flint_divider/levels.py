# logic levels of the current-mode cells, as expressions of the corner
# parameters vdd and vbe; signoff/ecl.toml states the same and a test holds
# the two equal

DRIVE = {
    "A": ("vdd - vbe - 0.12", "vdd - vbe + 0.035"),
    "B": ("0.4 * (vdd - vbe) + 0.54", "0.4 * (vdd - vbe) + 0.69"),
}

# highest zero and lowest one of an output
THRESHOLD = {
    "A": ("vdd - vbe - 0.06", "vdd - vbe - 0.005"),
    "B": ("0.4 * (vdd - vbe) + 0.6", "0.4 * (vdd - vbe) + 0.65"),
}
