"""Tuning composed at every point of the operating-range grid, from the drawn ring's own curve and the transconductor's currents.

Usage: python3 tools/compose_grid.py [--gm NETLIST] [--curves FOLDER] [--points NAME,...] [--jobs N]
                                     [--noise] [--out FOLDER]
"""

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import compose  # noqa: E402
import grid  # noqa: E402
from catro.waves import WaveError  # noqa: E402

CELLS = ("catro_gm", "catro_ring", "catro_sampler", "catro_counter")
COLUMNS = (
    ("hd3_dbc", "hd3", "dBc", max),
    ("hd5_dbc", "hd5", "dBc", max),
    ("span_mhz", "span", "MHz", min),
    ("lowest_mhz", "lowest", "MHz", min),
    ("highest_mhz", "highest", "MHz", max),
    ("least_current_ua", "least", "uA", min),
    ("centre_ua", "centre", "uA", max),
    ("supply_ua", "supply", "uA", max),
    ("noise_uv", "noise", "uV", max),
)
STOPPED = re.compile(r"^\s*ring stopped at (\S+) uA", re.M)
SUPPLY = re.compile(r"^\s*supply_ua\s*=\s*(\S+)\s*$", re.M)
NOISE = re.compile(r"^\s*input_noise_uv\s*=\s*(\S+)\s*$", re.M)


class PointError(Exception):
    pass


# configurations

def corner_text(points):
    return "\n".join(grid.corner_lines(points))


def curve_config(points):
    return "\n".join(['include = "signoff/ring.toml"', "", corner_text(points)])


def gm_config(points, schematic, noise):
    """The gm_dc bench at the grid's corners, with the committed cells or those of the given folder.

    The converter's configuration cannot take a second schematic path, so a variant's configuration
    includes only its limits and repeats the library, the drawn ring's layout and the gm_dc bench.
    """
    if schematic:
        lines = ['include = "signoff/catro.limits.toml"', "",
                 "[library]", f"cells = {list(CELLS)}".replace("'", '"'),
                 f'schematic = "{schematic}/{{cell}}.spice"', "",
                 "[[cell]]", 'name = "catro_ring"', 'layout = "build/gds/catro_ring.gds"', "",
                 "[spice]", 'init = ["set num_threads=1"]', "",
                 "[[bench]]", 'name = "gm_dc"', 'deck = "benches/gm_dc.sp"', "minutes = 10", ""]
    else:
        lines = ['include = "signoff/catro.toml"', ""]
    if noise:
        lines += ["[[bench]]", 'name = "gm_noise"', 'command = "python3 tools/compose_grid.py --noise-bench"',
                  'cell = ["catro_gm", "catro_ring"]', "minutes = 10", ""]
    return "\n".join(lines + [corner_text(points)])


def variant_folder(netlist, out):
    """A cell folder holding the committed cells with the variant transconductor in place of its own."""
    folder = os.path.join(out, "cells")
    os.makedirs(folder, exist_ok=True)
    for cell in CELLS:
        source = netlist if cell == "catro_gm" else os.path.join(ROOT, "cells", f"{cell}.spice")
        shutil.copyfile(source, os.path.join(folder, f"{cell}.spice"))
    return folder


def device_names(netlist):
    """Device names of the catro_gm subcircuit in a netlist, upper case."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveError(f"{netlist}: cannot read the transconductor ({error.strerror})")
    body = re.search(r"^\s*\.subckt\s+catro_gm\b(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not body:
        raise WaveError(f"{netlist}: no catro_gm subcircuit")
    return {line.split()[0].upper() for line in body.group(1).splitlines()
            if line.strip() and line.strip()[0].lower() in "xrcmqd"}


# runs

def simulate(config, bench, point, folder):
    """One signoff run, its text kept beside it; the bench's own log path or the reason it failed."""
    shutil.rmtree(folder, ignore_errors=True)
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", point, "--out", folder],
                            cwd=ROOT, capture_output=True, text=True)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sim.out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = " / ".join((result.stdout + result.stderr).strip().splitlines()[-2:])
        raise PointError(f"{bench} run failed ({tail[:160]})")
    return saved_log(folder, bench, point)


def saved_log(folder, bench, point):
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, "spec", bench, point, name)
        if os.path.exists(path):
            return path
    raise PointError(f"no saved {bench} run in {folder}")


def ensure_variant(log, names):
    """The deck that signoff simulated must hold the variant's own devices."""
    deck = os.path.join(os.path.dirname(log), "cells.spice")
    simulated = device_names(deck)
    missing = sorted(names - simulated)
    if missing:
        raise PointError(f"the simulated transconductor lacks {', '.join(missing[:4])}, not the variant")


def curve_log(point, curves, config, out, measure=True):
    path = os.path.join(curves, f"{point}.log")
    if not os.path.exists(path):
        if not measure:
            raise PointError(f"no ring curve at {path}")
        log = simulate(config, "curve", point, os.path.join(out, "runs", f"curve.{point}"))
        shutil.copyfile(log, path)
    return path


def read_number(pattern, text, what, path):
    found = pattern.findall(text)
    if len(found) != 1:
        raise WaveError(f"{path}: {what} printed {len(found)} times, expected once")
    return compose.value(found[0], path)


def figures(curve_path, gm_path, noise_path=None):
    """Composed figures of one point, or WaveError with the reason it fails."""
    curve = compose.read_curve(curve_path)
    currents = compose.read_currents(gm_path)
    text = compose.read_text(gm_path, "transconductor currents")
    supply = read_number(SUPPLY, text, "supply_ua", gm_path)

    # a ring that stopped leaves its curve short, which shows as a current below its lowest point
    least = currents[:, 1:].min()
    if least < curve[0][0] or currents[:, 1:].max() > curve[0][-1]:
        stopped = STOPPED.search(compose.read_text(curve_path, "ring curve"))
        where = f", the ring stops at {stopped.group(1)} uA" if stopped else ""
        raise WaveError(f"currents {least:.1f} to {currents[:, 1:].max():.1f} uA lie outside the curve's "
                        f"{curve[0][0]:g} to {curve[0][-1]:g} uA{where}")

    result = compose.compose(curve, currents)[1]
    result = {name: float(number) for name, number in result.items()}
    result["supply_ua"] = supply
    if noise_path:
        result["noise_uv"] = read_number(NOISE, compose.read_text(noise_path, "noise run"), "input_noise_uv",
                                         noise_path)
    return result


def worst(results):
    """The worst value of each figure and its point, over the points that composed."""
    picked = {}
    for key, _, _, pick in COLUMNS:
        found = [(result[key], name) for name, result, _ in results if result and key in result]
        if found:
            picked[key] = pick(found, key=lambda item: item[0])
    return picked


def table(results):
    shown = [column for column in COLUMNS if any(result and column[0] in result for _, result, _ in results)]
    lines = ["point".ljust(26) + "".join(f"{label:>9}" for _, label, _, _ in shown),
             " " * 26 + "".join(f"{unit:>9}" for _, _, unit, _ in shown)]
    for name, result, reason in results:
        if reason:
            lines.append(f"{name:<26} failed: {reason}")
        else:
            lines.append(f"{name:<26}" + "".join(f"{result[key]:9.1f}" for key, _, _, _ in shown))
    lines.append("")
    for key, (number, name) in worst(results).items():
        label = next(column for column in COLUMNS if column[0] == key)
        lines.append(f"worst {label[1]:<8} {number:9.1f} {label[2]:<4} at {name}")
    failed = [name for name, _, reason in results if reason]
    lines.append(f"{len(results) - len(failed)} of {len(results)} points composed"
                 + (f", failed: {', '.join(failed)}" if failed else ""))
    return "\n".join(lines) + "\n"


# noise bench, run by signoff as a command bench

def noise_bench():
    from catro import noise
    from catro.report import environment, figure, run

    def measure():
        result = noise.transconductor(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                      environment("SIGNOFF_DIR"), float(environment("SIGNOFF_VDD")))
        figure("input_noise_uv", result["input_noise_uv"])
        figure("degeneration_noise_uv", result["degeneration_noise_uv"])

    run(measure)


def options(argv):
    parser = argparse.ArgumentParser(prog="compose_grid.py")
    parser.add_argument("--gm", help="a catro_gm netlist in place of cells/catro_gm.spice")
    parser.add_argument("--curves", help="folder of ring curves, one <point>.log each, measured where missing")
    parser.add_argument("--points", help="comma-separated grid points (default all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--noise", action="store_true", help="add the transconductor's input-referred noise")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "compose_grid"))
    parser.add_argument("--measured-only", action="store_true", help="use only the curves already in the folder")
    parser.add_argument("--saved", action="store_true", help="compose again from the runs saved in the out folder")
    parser.add_argument("--noise-bench", action="store_true", help=argparse.SUPPRESS)
    return parser.parse_args(argv)


def select(names):
    every = grid.points()
    if not names:
        return every
    wanted = [name.strip() for name in names.split(",") if name.strip()]
    known = {point[0] for point in every}
    unknown = [name for name in wanted if name not in known]
    if unknown:
        raise SystemExit(f"not grid points: {', '.join(unknown)}")
    # run in the order asked, so the points that screen a design come back first
    return sorted((point for point in every if point[0] in wanted), key=lambda point: wanted.index(point[0]))


def ring_stamp():
    digest = hashlib.sha256()
    for path in ("cells/catro_ring.spice", "layout/ring.py", "benches/ring_curve.sp"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            digest.update(handle.read())
    return digest.hexdigest()[:16]


def main(argv=None):
    args = options(argv if argv is not None else sys.argv[1:])
    if args.noise_bench:
        return noise_bench()
    if args.jobs < 1:
        raise SystemExit("--jobs must be at least 1")
    points = select(args.points)
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    curves = os.path.abspath(args.curves or os.path.join(out, "curves"))
    os.makedirs(curves, exist_ok=True)

    # the ring's sources are stamped beside its curves, so curves of another ring are refused
    stamp_path = os.path.join(curves, "ring.txt")
    stamp = ring_stamp()
    if os.path.exists(stamp_path):
        with open(stamp_path) as handle:
            kept = handle.read().split()
        if kept and kept[0] != stamp:
            raise SystemExit(f"{curves}: curves of another ring ({kept[0]}, this ring is {stamp})")
    else:
        with open(stamp_path, "w") as handle:
            handle.write(f"{stamp} cells/catro_ring.spice, layout/ring.py and benches/ring_curve.sp\n")

    schematic, names = None, None
    if args.gm:
        names = device_names(args.gm)
        schematic = variant_folder(args.gm, out)
    configs = {"curve": os.path.join(out, "ring_grid.toml"), "gm": os.path.join(out, "gm_grid.toml")}
    with open(configs["curve"], "w") as handle:
        handle.write(curve_config(points))
    with open(configs["gm"], "w") as handle:
        handle.write(gm_config(points, schematic, args.noise))

    def run(bench, name):
        folder = os.path.join(out, "runs", f"{bench}.{name}")
        if args.saved:
            log = saved_log(folder, bench, name)
        else:
            log = simulate(configs["gm"], bench, name, folder)
        if names:
            ensure_variant(log, names)
        return log

    def point_result(point):
        name = point[0]
        try:
            gm_log = run("gm_dc", name)
            noise_log = run("gm_noise", name) if args.noise else None
            curve_path = curve_log(name, curves, configs["curve"], out, not (args.measured_only or args.saved))
            return name, figures(curve_path, gm_log, noise_log), None
        except (PointError, WaveError) as error:
            return name, None, str(error)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(point_result, points))
    order = [point[0] for point in grid.points()]
    results.sort(key=lambda result: order.index(result[0]))

    text = table(results)
    with open(os.path.join(out, "grid.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if any(reason for _, _, reason in results) else 0


if __name__ == "__main__":
    sys.exit(main())
