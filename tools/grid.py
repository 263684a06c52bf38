"""The operating-range grid: its 45 points as signoff corners.

Slow, typical and fast silicon each with its own resistor and capacitor
corner at three supplies and three temperatures, the opposite resistor corner
where it binds, and the skewed corners for the aperture.
"""

SUPPLIES = (1.62, 1.80, 1.98)
TEMPERATURES = (-40, 27, 85)

# each process with the passives that travel with it
OWN_PASSIVES = {"ss": "high", "tt": None, "ff": "low"}

# the corners that the converter's own configuration already defines
LOCKED = ("tt_1v80_27c", "ss_1v62_m40c", "ff_1v98_85c")


def point_name(process, vdd, temp, passives=None, own=True):
    name = f"{process}_{vdd:.2f}".replace(".", "v") + f"_{'m' if temp < 0 else ''}{abs(temp)}c"
    if passives and not own:
        name += f"_{passives}_rc"
    return name


def points():
    """Every grid point as (name, process, vdd, temp, passives, why)."""
    grid = []
    for process, passives in OWN_PASSIVES.items():
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                grid.append((point_name(process, vdd, temp), process, vdd, temp, passives, "base"))

    # low passives where the pair swings most and the floor vanishes
    for process in ("ss", "tt"):
        for vdd in SUPPLIES:
            grid.append((point_name(process, vdd, -40, "low", own=False), process, vdd, -40, "low",
                         "cold, low resistors"))

    # high passives where the key is on and the swing smallest
    for process in ("tt", "ff"):
        for vdd in SUPPLIES:
            grid.append((point_name(process, vdd, 85, "high", own=False), process, vdd, 85, "high",
                         "hot, high resistors"))

    for process in ("sf", "fs"):
        for vdd, temp in ((1.80, 27), (1.62, -40), (1.98, 85)):
            grid.append((point_name(process, vdd, temp), process, vdd, temp, None, "skewed, aperture"))
    return grid


def corner_lines(grid, skip=LOCKED):
    """[[corner]] tables for the points that the including configuration does not define."""
    lines = []
    for name, process, vdd, temp, passives, _ in grid:
        if name in skip:
            continue
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    return lines


if __name__ == "__main__":
    for row in points():
        print(*row)
