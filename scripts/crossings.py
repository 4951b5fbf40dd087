#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpu_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
LIMITS = [("specification", "signoff/diorc.limits.toml"), ("project", "signoff/diorc.toml")]
OUT = "build/crossings"
DOC = "doc/crossings.rst"

# each block's shortest bench: the decks first, four at a time, then the blocks bench, which holds two ngspice runs
# of its own, two corners at a time
DECKS = ["cp", "bias", "mixer", "pfd_slip"]
COMMANDS = ["blocks"]
DECK_RUNS = 4
COMMAND_RUNS = 2

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
LOGS = ["run.log", "post.log", "command.log"]
STAMP = "crossings.json"


class CrossingsError(RuntimeError):
    pass


def load(root, path):
    try:
        with open(Path(root) / path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None


def corners(root):
    found = load(root, CONFIG).get("corner", [])
    if not found:
        raise CrossingsError(f"{CONFIG} declares no corner")
    return found


def rows(root):
    """Every row of the locked limits and the project's configuration, with the file it came from."""
    found = []
    for source, path in LIMITS:
        for row in load(root, path).get("spec", []):
            if "." not in row.get("figure", "") or ("min" not in row and "max" not in row):
                raise CrossingsError(f"{path}: row {row.get('name')} has no bench.figure or no limit")
            found.append(dict(row, source=source))
    return found


def applies(row, bench):
    """A row judges a crossing when it reads this bench and holds at every corner as it stands. Rows held at named
    corners only, at set conditions (at) or over mismatch samples, which run at the typical corner, do not."""
    return row["figure"].split(".")[0] == bench and not {"corners", "at", "samples"} & set(row)


def run_folder(root, corner, bench):
    return Path(root) / OUT / corner / bench


def bench_folder(root, corner, bench):
    return run_folder(root, corner, bench) / "spec" / bench / corner


def figures(folder):
    """The numbers that a run printed as name = number, by name, and the lines under a name that hold no number."""
    values, garbled = {}, {}
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                number = float(match[2])
            except ValueError:
                number = math.nan
            if math.isfinite(number):
                values.setdefault(match[1], []).append(number)
            else:
                garbled.setdefault(match[1], []).append(match[2])
    return values, garbled


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def judge(row, values, garbled):
    """The worst value of a row's figure and the verdict: met, missed, or a failure to produce the figure. A figure
    that meets a lone limit of zero or more only by being negative fails, as in sign-off."""
    name = row["figure"].split(".", 1)[1]
    if name in garbled:
        return None, f"garbled: {name} = {garbled[name][0]}"
    if name not in values:
        return None, "no figure"
    found = values[name]
    low, high = row.get("min"), row.get("max")
    worst = max(found) if high is not None and low is None else min(found)
    if low is not None and high is not None:
        worst = max(found, key=lambda value: max(low - value, value - high))
    missed = (low is not None and min(found) < low) or (high is not None and max(found) > high)
    if high is not None and low is None and high >= 0 and min(found) < 0:
        return min(found), "missed: negative against a lone maximum"
    return worst, "missed" if missed else "met"


def stamp(root, corner, bench):
    path = run_folder(root, corner, bench) / STAMP
    try:
        record = json.loads(path.read_text())
        for key in ("commit", "started", "exit", "netlist"):
            record[key]
    except (OSError, ValueError, KeyError, TypeError):
        return None
    return record


def judged(root):
    """One entry a run and row, each with its verdict, in the order of the corners, benches and rows."""
    table, runs = [], []
    every = rows(root)
    for corner in corners(root):
        for bench in DECKS + COMMANDS:
            record = stamp(root, corner["name"], bench)
            folder = bench_folder(root, corner["name"], bench)
            values, garbled = figures(folder) if record else ({}, {})
            seconds, kind = cpu_table.cpu_seconds(folder) if record else (None, None)
            runs.append(dict(corner=corner["name"], bench=bench, record=record, seconds=seconds, kind=kind))
            for row in every:
                if not applies(row, bench):
                    continue
                if record is None:
                    worst, verdict = None, "not run"
                else:
                    worst, verdict = judge(row, values, garbled)
                    if record["exit"] != 0:
                        verdict += f"{', but' if verdict == 'met' else ','} the run failed (exit {record['exit']})"
                failed = verdict != "met" and not row.get("stretch", False)
                table.append(dict(corner=corner["name"], bench=bench, row=row, worst=worst, verdict=verdict,
                                  failed=failed))
    return table, runs


def cell(text):
    return str(text).replace("\n", " ")


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for entries in [header] + body:
        lines.append(f"   * - {cell(entries[0])}")
        lines += [f"     - {cell(entry)}" for entry in entries[1:]]
    return lines + [""]


def number(value):
    return "" if value is None else f"{value:.4g}"


def report(root):
    table, runs = judged(root)
    failures = [entry for entry in table if entry["failed"]]
    lines = ["Crossings", "=========", "",
             ".. generated by scripts/crossings.py from the runs in build/crossings; do not edit by hand", "",
             "Each block's shortest bench is run once, outside CI, at the crossings of the specification's ranges that "
             "the sign-off corners leave out: slow and cold, fast and hot at the low supply, and slow and fast "
             "transistors against fast and slow passives. The deck benches cover the pump, the bias, the mixer and the "
             "detector, and the blocks bench covers the rings, the output buffer and divn1. Every row of the locked "
             "limits and of the project's configuration that reads one of these benches at every corner is read "
             "against the run's figures. Rows held at named corners, at set conditions or over mismatch samples are "
             "not. A figure that a run did not print, or printed as no number, fails its row. Every figure is from "
             "the schematic netlists unless the run's netlist column says otherwise."]
    lines = lines[:-1] + textwrap.wrap(lines[-1], 118) + [""]

    lines += ["Corners", "-------", ""]
    lines += list_table(["Corner", "Transistors", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                          corner.get("res", "typical")] for corner in corners(root)], [14, 12, 10, 12, 20])

    lines += ["Runs", "----", ""]
    body = []
    for run in runs:
        record = run["record"]
        if record is None:
            body.append([run["corner"], run["bench"], "not run", "", "", "", ""])
            continue
        seconds = "" if run["seconds"] is None else f"{run['seconds']:.0f} ({run['kind']})"
        body.append([run["corner"], run["bench"], record["commit"], record["started"], seconds, record["netlist"],
                     record["exit"]])
    lines += list_table(["Corner", "Bench", "Commit", "Started (UTC)", "Seconds", "Netlist", "Exit"], body,
                        [12, 10, 12, 22, 14, 12, 6])

    lines += ["Figures", "-------", ""]
    lines += list_table(["Corner", "Row", "Figure", "Limit", "Worst", "Verdict"],
                        [[entry["corner"], f"{entry['row']['name']} ({entry['row']['source']})",
                          entry["row"]["figure"], limit_text(entry["row"]) + (" (stretch)" if entry["row"].get(
                              "stretch") else ""), number(entry["worst"]), entry["verdict"]] for entry in table],
                        [12, 24, 26, 16, 10, 16])

    lines += ["Failures", "--------", ""]
    if failures:
        lines += [f"{len(failures)} of {len(table)} row readings fail:", ""]
        lines += [f"- {entry['corner']}, ``{entry['row']['name']}``: {entry['verdict']}" for entry in failures]
    else:
        lines.append(f"None of the {len(table)} row readings fails.")
    (Path(root) / DOC).write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


def git(root, *arguments):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingsError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def simulate(root, corner, bench, commit):
    folder = run_folder(root, corner, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder.relative_to(root))]
    started = datetime.datetime.now(datetime.timezone.utc)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    netlist = "schematic" if re.search(r"^Not a sign-off\. Schematic of", result.stdout, re.M) else "unknown"
    record = dict(corner=corner, bench=bench, commit=commit, started=started.strftime("%Y-%m-%d %H:%M"),
                  exit=result.returncode, netlist=netlist, command=" ".join(command))
    (folder / STAMP).write_text(json.dumps(record, indent=1) + "\n")
    return result.returncode


def run(root):
    commit = git(root, "rev-parse", "--short", "HEAD")
    if git(root, "status", "--porcelain", "--untracked-files=no"):
        commit += "+"
    names = [corner["name"] for corner in corners(root)]
    codes = []
    for benches, workers in ((DECKS, DECK_RUNS), (COMMANDS, COMMAND_RUNS)):
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = [pool.submit(simulate, root, corner, bench, commit) for bench in benches for corner in names]
            codes += [job.result() for job in jobs]
    status = report(root)
    return 1 if status or any(codes) else 0


def main():
    parser = argparse.ArgumentParser(description="the crossings run and its report")
    parser.add_argument("action", choices=["run", "report"])
    options = parser.parse_args()
    try:
        return run(ROOT) if options.action == "run" else report(ROOT)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
