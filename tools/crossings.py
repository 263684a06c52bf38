"""Each block's shortest bench at the crossings of the specification's ranges, written to doc/crossings.rst.

Usage: python3 tools/crossings.py [--report] [OUT_FOLDER]. Runs outside CI (make crossings).
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CROSSINGS = (
    ("ss_1v98_m40c", "ss", 1.98, -40, "high", "slow transistors, cold, highest supply"),
    ("ff_1v62_85c", "ff", 1.62, 85, "low", "fast transistors, hot, lowest supply"),
    ("ss_1v62_m40c_low_rc", "ss", 1.62, -40, "low", "slow transistors with low resistors and capacitors"),
    ("ff_1v98_85c_high_rc", "ff", 1.98, 85, "high", "fast transistors with high resistors and capacitors"),
)

# the shortest bench that holds each block: transconductor, rings and samplers; start-up; counter
BENCHES = ("gm_dc", "span", "startup", "counter")
PARALLEL = 4
RESULT = re.compile(r"^(\w+) (\S+?)(?: \S+=\S+)*: (.*)$")
NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


class CrossingError(Exception):
    pass


def config_text():
    lines = ['include = "signoff/catro.toml"', ""]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', ""]
    return "\n".join(lines)


def parse_result(text, bench, corner):
    """Figures of one `signoff sim` run from its summary line."""
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = {}
            for item in match.group(3).split(", "):
                # signoff shortens a long line to its first figures and "and N more"
                item = re.sub(r" and [0-9]+ more$", "", item.strip())
                field = FIGURE.match(item)
                if not field:
                    raise CrossingError(f"{bench} {corner}: unparsed figure '{item.strip()}'")
                # a figure printed more than once comes as its least and greatest value
                value = float(field.group(2))
                figures[field.group(1)] = (value, float(field.group(3))) if field.group(3) else value
            if not figures:
                raise CrossingError(f"{bench} {corner}: no figures")
            return figures
    raise CrossingError(f"{bench} {corner}: no result line")


def row_lines(text):
    """signoff's own verdict on each row that the run measured."""
    return [line.strip()[4:] for line in text.splitlines() if line.startswith("row ")]


def judge(text, bench, corner):
    try:
        return bench, corner, parse_result(text, bench, corner), None
    except CrossingError as error:
        tail = text.strip().splitlines()[-3:]
        return bench, corner, {}, f"{error} ({' / '.join(tail)})"


VERDICTS = {}


def simulate(config, out, bench, corner):
    folder = os.path.join(out, f"{bench}.{corner}")
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out", folder],
                            cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, "sim.out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    VERDICTS[(bench, corner)] = row_lines(result.stdout)
    return judge(result.stdout + result.stderr, bench, corner)


def reread(out, bench, corner):
    """The result of a run already made, from the output it saved."""
    path = os.path.join(out, f"{bench}.{corner}", "sim.out")
    try:
        with open(path) as handle:
            text = handle.read()
        VERDICTS[(bench, corner)] = row_lines(text)
        return judge(text, bench, corner)
    except OSError:
        return bench, corner, {}, f"no saved output at {path}"


def report(results, commit):
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench was run once at the crossings that the specification's supply and",
             "temperature ranges allow, outside CI, by ``make crossings`` (tools/crossings.py), on commit",
             f"{commit}, with the converter's configuration at that commit.", "",
             ".. list-table:: Crossings", "   :header-rows: 1", "", "   * - crossing", "     - conditions"]
    for name, process, vdd, temp, passives, words in CROSSINGS:
        lines += [f"   * - {name}", f"     - {words} ({process}, {vdd} V, {temp} C, {passives} R and C)"]
    lines += ["", ".. list-table:: Results", "   :header-rows: 1", "",
              "   * - crossing", "     - bench", "     - figure", "     - value"]
    failures = []
    for bench, corner, figures, error in results:
        if error:
            failures.append(f"{bench} at {corner}: {error}")
            lines += [f"   * - {corner}", f"     - {bench}", "     - ", "     - failed to run"]
            continue
        for name, value in figures.items():
            if isinstance(value, tuple):
                continue
            lines += [f"   * - {corner}", f"     - {bench}", f"     - {name}", f"     - {value:g}"]
    verdicts = [f"- {bench} at {corner}: {line}" for (bench, corner), found in VERDICTS.items() for line in found]
    if verdicts:
        lines += ["", "signoff's own verdict on each row in these runs:", ""] + verdicts
    if failures:
        lines += ["", "Runs that failed:", ""] + [f"- {line}" for line in failures]
    return "\n".join(lines) + "\n"


def main():
    # --report writes the table again from the saved output of the last run
    again = "--report" in sys.argv[1:]
    folders = [word for word in sys.argv[1:] if word != "--report"]
    out = folders[0] if folders else os.path.join(ROOT, "build", "crossings")
    os.makedirs(out, exist_ok=True)
    config = os.path.join(out, "crossings.toml")
    with open(config, "w") as handle:
        handle.write(config_text())
    # the report names the commit that the runs were made on, kept beside them
    stamp = os.path.join(out, "commit.txt")
    if again:
        try:
            with open(stamp) as handle:
                commit = handle.read().strip()
        except OSError:
            raise SystemExit(f"{stamp}: no record of the commit that the runs were made on")
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        with open(stamp, "w") as handle:
            handle.write(commit + "\n")
    jobs = [(bench, corner[0]) for corner in CROSSINGS for bench in BENCHES]
    if again:
        results = [reread(out, *job) for job in jobs]
    else:
        with ThreadPoolExecutor(PARALLEL) as pool:
            results = list(pool.map(lambda job: simulate(config, out, *job), jobs))
    with open(os.path.join(ROOT, "doc", "crossings.rst"), "w") as handle:
        handle.write(report(results, commit))
    for bench, corner, figures, error in results:
        print(f"{bench} {corner}: {error or figures}")


if __name__ == "__main__":
    main()
