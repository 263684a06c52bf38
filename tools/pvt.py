"""The model bench at every point of the operating-range grid, written to doc/pvt.rst.

Usage: python3 tools/pvt.py [--report] [--jobs N] [--points NAME,...] [OUT_FOLDER]. Runs outside CI (make pvt).
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import grid  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = "model"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ERROR = re.compile(r"^error: (.*)$", re.M)

# figure, heading, limit kind and value; None where the specification sets none
COLUMNS = (
    ("sndr_db", "SNDR", "min", 46),
    ("knots_hd3_dbc", "hd3", "max", -52),
    ("knots_hd5_dbc", "hd5", "max", -52),
    ("knots_span_p_mhz", "span P", "min", 200),
    ("knots_span_n_mhz", "span N", "min", 200),
    ("knots_fmin_mhz", "lowest", "min", 60),
    ("knots_fmax_mhz", "highest", "max", 453),
    ("aperture_offset_lsb", "aperture fast", "abs", 0.3),
    ("aperture_offset_slow_lsb", "aperture slow", "abs", 0.3),
    ("input_noise_uv", "noise", None, None),
)
PARTS = (
    ("aperture_fast_mhz", "aperture_ring_lsb", "aperture_buffer_lsb", "aperture_setup_lsb"),
    ("aperture_slow_mhz", "aperture_ring_slow_lsb", "aperture_buffer_slow_lsb", "aperture_setup_slow_lsb"),
)
UNITS = {"sndr_db": "dB", "knots_hd3_dbc": "dBc", "knots_hd5_dbc": "dBc", "knots_span_p_mhz": "MHz",
         "knots_span_n_mhz": "MHz", "knots_fmin_mhz": "MHz", "knots_fmax_mhz": "MHz",
         "aperture_offset_lsb": "LSB", "aperture_offset_slow_lsb": "LSB", "input_noise_uv": "uV"}


class PvtError(Exception):
    pass


def config_text(points):
    lines = ['include = "signoff/catro.toml"', 'name = "catro-pvt"', ""]
    return "\n".join(lines + grid.corner_lines(points)) + "\n"


def parse_figures(text):
    """Figures that the model bench printed, each once and finite."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise PvtError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise PvtError(f"{name} = {value} is not a number")
        if not math.isfinite(number):
            raise PvtError(f"{name} = {value} is not finite")
        figures[name] = number
    missing = [name for name, *_ in COLUMNS if name not in figures]
    missing += [name for parts in PARTS for name in parts if name not in figures]
    if missing:
        raise PvtError(f"no {', '.join(missing)}")
    return figures


def run_log(out, name):
    return os.path.join(out, name, "spec", BENCH, name, "command.log")


def read_point(out, name):
    """Figures of one point from its run's own output, or the reason that it has none."""
    try:
        with open(run_log(out, name)) as handle:
            text = handle.read()
    except OSError:
        text = None
    if text is not None:
        errors = ERROR.findall(text)
        if errors:
            return None, errors[-1].strip()
        try:
            return parse_figures(text), None
        except PvtError as error:
            reason = str(error)
    else:
        reason = "the bench left no output"
    try:
        with open(os.path.join(out, name, "sim.out")) as handle:
            tail = [line.strip() for line in handle.read().strip().splitlines()[-2:]]
        reason += f" (signoff: {' / '.join(tail)})"
    except OSError:
        pass
    return None, reason


def simulate(config, out, name, commit):
    folder = os.path.join(out, name)
    os.makedirs(folder, exist_ok=True)
    result = subprocess.run(["signoff", "sim", config, BENCH, "--corner", name, "--out", folder],
                            cwd=ROOT, capture_output=True, text=True)
    # written after the run, because signoff empties its out folder first
    with open(os.path.join(folder, "commit.txt"), "w") as handle:
        handle.write(commit + "\n")
    with open(os.path.join(folder, "sim.out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return read_point(out, name)


def commit_of(out, name):
    try:
        with open(os.path.join(out, name, "commit.txt")) as handle:
            return handle.read().strip() or "unknown"
    except OSError:
        return "unknown"


def commits_text(commits):
    """The commit of the runs, or of each group of points where a rerun was made on a later one."""
    groups = {}
    for name, commit in commits.items():
        groups.setdefault(commit, []).append(name)
    if len(groups) == 1:
        return f"commit {next(iter(groups))}"
    ordered = sorted(groups.items(), key=lambda item: -len(item[1]))
    reruns = [f"{', '.join(names)} on commit {commit}" for commit, names in ordered[1:]]
    return f"commit {ordered[0][0]} (and {'; '.join(reruns)})"


def missed(kind, limit, value):
    if kind == "min":
        return value < limit
    if kind == "max":
        return value > limit
    if kind == "abs":
        return abs(value) > limit
    return False


def worst(results, figure, kind):
    """The worst value of a figure over the points that gave one, with its point."""
    found = [(figures[figure], name) for name, figures, _ in results if figures]
    if not found or kind is None:
        return None
    if kind == "min":
        return min(found)
    if kind == "max":
        return max(found)
    return max(found, key=lambda item: abs(item[0]))


def report(points, results, commits):
    conditions = {name: (process, vdd, temp, passives, why) for name, process, vdd, temp, passives, why in points}
    # a section of its own level, so that the datasheet can include it
    lines = ["Operating range", "---------------", "",
             f"Generated by tools/pvt.py (``make pvt``) from the model bench's runs on {commits_text(commits)},",
             "with the converter's configuration at that commit. Do not edit by hand.", "",
             "SNDR is the model's, on the knots, noise estimates and aperture offset that its own bench",
             "measured at each point on the extracted ring. hd3 and hd5 are the differential tuning's harmonics",
             "at 200 mV peak from the knots, span, lowest and highest frequency come from the knots of both",
             "rings, the aperture offset is ring P's at the fast end (+0.4 V) and the slow end (-0.4 V) of its",
             "range, and the noise is the transconductor's input-referred estimate over 10 kHz to 5 MHz.", "",
             ".. list-table:: Each point", "   :header-rows: 1", "",
             "   * - point", "     - conditions"] + [f"     - {heading}" for _, heading, *_ in COLUMNS]
    failed = []
    for name, figures, reason in results:
        process, vdd, temp, passives, why = conditions[name]
        lines += [f"   * - {name}", f"     - {process}, {vdd:.2f} V, {temp} C, {passives or 'typical'} R and C"]
        if figures is None:
            failed.append((name, reason))
            lines += ["     - failed"] + ["     -"] * (len(COLUMNS) - 1)
            continue
        for figure, _, kind, limit in COLUMNS:
            mark = " (miss)" if missed(kind, limit, figures[figure]) else ""
            lines.append(f"     - {figures[figure]:.4g}{mark}")

    lines += ["", "Aperture offset and its parts, in LSB: the ring's own alternation, what the tap buffers add,",
              "and the flop's setup for a falling D less that for a rising D, at each end of ring P's range.", "",
              ".. list-table:: Aperture", "   :header-rows: 1", "",
              "   * - point", "     - fast ring (MHz)", "     - ring", "     - buffers", "     - setup",
              "     - slow ring (MHz)", "     - ring", "     - buffers", "     - setup"]
    for name, figures, _ in results:
        if figures is None:
            continue
        lines.append(f"   * - {name}")
        for parts in PARTS:
            lines.append(f"     - {figures[parts[0]]:.1f}")
            lines += [f"     - {figures[part]:+.3f}" for part in parts[1:]]

    lines += ["", ".. list-table:: Worst point of each figure", "   :header-rows: 1", "",
              "   * - figure", "     - limit", "     - worst", "     - point", "     - points missed"]
    for figure, heading, kind, limit in COLUMNS:
        found = worst(results, figure, kind)
        if found is None:
            continue
        value, name = found
        misses = sum(1 for _, figures, _ in results if figures and missed(kind, limit, figures[figure]))
        bound = {"min": "at least", "max": "at most", "abs": "within +-"}[kind]
        lines += [f"   * - {heading}", f"     - {bound} {limit} {UNITS[figure]}", f"     - {value:.4g}",
                  f"     - {name}", f"     - {misses}"]
    if failed:
        lines += ["", "Points that gave no figures:", ""] + [f"- {name}: {reason}" for name, reason in failed]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", default=os.path.join(ROOT, "build", "pvt"))
    parser.add_argument("--report", action="store_true", help="write the table again from the saved runs")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--points", help="comma-separated point names, for a partial run")
    arguments = parser.parse_args()

    points = grid.points()
    if arguments.points:
        wanted = arguments.points.split(",")
        unknown = sorted(set(wanted) - {point[0] for point in points})
        if unknown:
            raise SystemExit(f"not grid points: {', '.join(unknown)}")
        points = [point for point in points if point[0] in wanted]
    out = arguments.out
    os.makedirs(out, exist_ok=True)
    config = os.path.join(out, "pvt.toml")
    with open(config, "w") as handle:
        handle.write(config_text(points))

    # each point keeps the commit that it was run on, so a partial rerun is named as such
    if arguments.report:
        results = [(name, *read_point(out, name)) for name, *_ in points]
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        commit += " with uncommitted changes" if dirty else ""
        with ThreadPoolExecutor(arguments.jobs) as pool:
            found = list(pool.map(lambda point: simulate(config, out, point[0], commit), points))
        results = [(point[0], *result) for point, result in zip(points, found)]
    commits = {name: commit_of(out, name) for name, *_ in points}

    with open(os.path.join(ROOT, "doc", "pvt.rst"), "w") as handle:
        handle.write(report(points, results, commits))
    for name, figures, reason in results:
        print(f"{name}: {reason}" if figures is None else
              f"{name}: " + ", ".join(f"{figure}={figures[figure]:.4g}" for figure, *_ in COLUMNS))
    if any(figures is None for _, figures, _ in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
