#!/usr/bin/env python3
"""Crossing corners outside CI."""

import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
LIMITS = "signoff/maarc.limits.toml"
OUT = Path("build/crossings")
JOBS = 2

# signoff names only the cells that it simulated from their schematics
VIEWS = ("The Views column under Runs names the cells that each run simulated from their schematics; "
         "the cells with a layout in the configuration came from their extracted netlists.")

ALL = ["ss_cold_high", "ss_hot", "ff_hot_low", "ss_passives_bcs", "ff_passives_wcs", "split_supply"]
MAIN = ALL[:-1]

# block, bench, crossings, extra arguments, figures that must be printed
BLOCKS = [
    ("level shifter", [
        ("level_up", ALL, [], ["delay_rise_ns", "delay_fall_ns"]),
    ]),
    ("ramp generator", [
        ("integrator_loop", MAIN, [], ["phase_margin_deg"]),
        ("ramp", MAIN, ["--samples", "0"], ["error_mv"]),
    ]),
    ("comparator", [
        ("comparator_az_loop", MAIN, [], ["phase_margin_deg"]),
        ("comparator_offset", MAIN, ["--samples", "0", "--at", "dv=0.05,0.95"], ["offset_mv", "static_offset_mv"]),
        ("comparator_delay", MAIN, ["--at", "temp={temp}"], ["delay_ns"]),
        ("comparator_noise", MAIN, [], ["noise_uv"]),
        ("ramp_load", MAIN, ["--at", "level=50,3900"], ["load_change_pf"]),
    ]),
]
CHANNEL = ("channel", [
    ("channel", ["ss_cold_high", "ff_hot_low"], [],
     ["code_error_steps", "position_margin_clocks", "ramp_power_mw", "column_power_uw"]),
])

TRUNCATED = re.compile(r"^(\S+) and \d+ more$")
ROW_VERDICT = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed)\b")
LOG_FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: [\w.]+=[^\s:]+)*): (?P<figures>\S+=.*)$")

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


def shell(command):
    return subprocess.run(command, shell=True, cwd=ROOT, capture_output=True, text=True).stdout


def md5(path):
    return hashlib.md5(path.read_bytes()).hexdigest()


class Run:
    def __init__(self, block, bench, corner, extra, required, temp):
        self.block, self.bench, self.corner, self.required = block, bench, corner, required
        self.extra = [argument.format(temp=temp) for argument in extra]
        self.out = OUT / corner / bench
        self.temp = temp
        self.figures = {}
        self.problems = []
        self.netlists = set()
        self.views = ""
        self.recovered = {}
        self.missed_rows = set()
        self.wall = self.cpu = 0.0

    def command(self):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "-j", "1",
                "--out", str(self.out)] + self.extra

    def execute(self):
        self.out.parent.mkdir(parents=True, exist_ok=True)
        log_path = OUT / self.corner / f"{self.bench}.log"
        start = time.monotonic()
        # Reap the run with wait4, not Popen.wait, so that its usage includes the ngspice children.
        try:
            with open(log_path, "w") as log:
                process = subprocess.Popen(self.command(), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
        except OSError as error:
            self.problems.append(f"signoff sim did not start: {error}")
            return self
        self.wall = time.monotonic() - start
        self.cpu = usage.ru_utime + usage.ru_stime
        if process.returncode:
            self.problems.append(f"signoff sim exited with {process.returncode}")
        self.parse(log_path.read_text())
        for cells in self.out.glob(f"spec/{self.bench}/*/cells.spice"):
            self.netlists.add(md5(cells))
        return self

    def parse(self, text):
        for line in text.splitlines():
            if line.startswith("Not a sign-off. "):
                self.views = line.removeprefix("Not a sign-off. ").split(";")[0]
            verdict = ROW_VERDICT.match(line)
            if verdict and verdict["verdict"] == "missed":
                self.missed_rows.add(verdict["row"])
            match = FIGURE_LINE.match(line.strip())
            if not match or match["bench"] != self.bench or match["corner"] != self.corner:
                continue
            # drop the corner's own temperature from the sweep label
            at = " ".join(part for part in match["at"].split()
                          if not (part.startswith("temp=") and float(part[5:]) == self.temp))
            for pair in match["figures"].split(", "):
                name, _, value = pair.partition("=")
                cut = TRUNCATED.match(value)
                if cut:
                    value = cut[1]
                    self.recover()
                try:
                    number = float(value)
                    if not math.isfinite(number):
                        raise ValueError
                except ValueError:
                    self.problems.append(f"{name} {at} printed {value!r}".replace("  ", " "))
                    number = None
                self.figures[(at, name)] = number
        for name, value in self.recovered.items():
            if ("", name) not in self.figures:
                try:
                    self.figures[("", name)] = float(value)
                except ValueError:
                    self.problems.append(f"{name} logged {value!r}")
                    self.figures[("", name)] = None
        if not self.figures:
            self.problems.append("no figures printed")
        printed = {name for _, name in self.figures}
        for name in self.required:
            if name not in printed:
                self.problems.append(f"{name} missing")

    def recover(self):
        """Figures past the end of a shortened signoff line, from the run's own ngspice and post logs."""
        folders = list(self.out.glob(f"spec/{self.bench}/*/"))
        if len(folders) != 1:
            self.problems.append("signoff shortened the figure line of a sweep")
            return
        found = {}
        for name in ("run.log", "post.log", "command.log"):
            log = folders[0] / name
            if log.exists():
                for line in log.read_text(errors="replace").splitlines():
                    match = LOG_FIGURE.match(line)
                    if match:
                        found[match[1]] = match[2]
        self.recovered = found

    def status(self):
        if self.problems:
            return "FAILED: " + "; ".join(self.problems)
        shown = [f"{name}{' ' + at if at else ''}={value:.4g}" for (at, name), value in self.figures.items()
                 if name in self.required]
        return ", ".join(shown)


def limit_rows(limits, bench, name):
    figure = f"{bench}.{name}"
    return [row for row in limits.get("spec", []) if row["figure"] == figure]


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g}")
    if "max" in row:
        bounds.append(f"<= {row['max']:g}")
    text = " and ".join(bounds) + (f" {row['unit']}" if "unit" in row else "")
    if "samples" in row:
        statistic = row.get("statistic", "every sample")
        text += f" ({statistic} of {row['samples']} samples)"
    if "corners" in row:
        text += f" (at {', '.join(row['corners'])} only)"
    return f"{row['name']} {text}"


def judged(row):
    return "samples" not in row and "corners" not in row


def block_state(block):
    status = shell("git status --short cells/ benches/ signoff/").rstrip() or "(clean)"
    sums = shell("md5sum cells/*.spice signoff/maarc.toml").rstrip()
    return f"### {block}\n\n`git status --short cells/ benches/ signoff/`:\n\n```\n{status}\n```\n\n" \
           f"`md5sum cells/*.spice signoff/maarc.toml`:\n\n```\n{sums}\n```\n"


def corner_table(corners):
    lines = ["| Crossing | Process | VDDA (V) | Temperature (C) | Passives | VDDD (V) |", "|---|---|---|---|---|---|"]
    for name in ALL:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typ')} | {corner['params']['vddd']:g} |")
    return "\n".join(lines)


def figure_table(runs, limits):
    columns = [name for name in ALL if any(run.corner == name for run in runs)]
    order = []
    for run in runs:
        for key in run.figures:
            if (run.bench, *key) not in order:
                order.append((run.bench, *key))
    by_place = {(run.bench, run.corner): run for run in runs}
    lines = ["| Figure | Limit | " + " | ".join(columns) + " |", "|---" * (len(columns) + 2) + "|"]
    missed = []
    for bench, at, name in order:
        rows = limit_rows(limits, bench, name)
        cells = []
        for corner in columns:
            run = by_place.get((bench, corner))
            if run is None:
                cells.append("")
                continue
            value = run.figures.get((at, name), "missing")
            if value is None or (value == "missing" and run.problems):
                cells.append("**FAILED**")
                continue
            if value == "missing":
                cells.append("not printed")
                continue
            # signoff sim judges the rows; a swept row's miss marks each of its points at that crossing
            hit = [row["name"] for row in rows if judged(row) and row["name"] in run.missed_rows]
            shown = f"{value + 0.0:.4g}"
            cells.append(f"**{shown} MISS**" if hit else shown)
            missed += [(bench, name, at, corner, value, row) for row in hit]
        label = f"{bench}.{name}" + (f" ({at})" if at else "")
        limit = "<br>".join(limit_text(row) for row in rows) or "none"
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    for bench in dict.fromkeys(run.bench for run in runs):
        if not any(key[0] == bench for key in order):
            marks = ["**FAILED**" if (bench, corner) in by_place else "" for corner in columns]
            lines.append(f"| {bench} (no figures) | | " + " | ".join(marks) + " |")
    return "\n".join(lines), missed


def write_summary(path, arguments, started, runs, states, limits, corners, wall):
    table, missed = figure_table(runs, limits)
    failed = [run for run in runs if run.problems]
    text = [
        "# Crossing corners",
        "",
        f"Command: `python3 benches/crossings.py{' ' + ' '.join(arguments) if arguments else ''}`, started "
        f"{started} UTC, {len(runs)} runs, {wall / 60:.1f} min wall and "
        f"{sum(run.cpu for run in runs) / 60:.1f} min CPU. {VIEWS}",
        "",
        corner_table(corners),
        "",
        "## Figures",
        "",
        "A bold MISS marks a row that holds at every corner and that signoff sim reported missed at that crossing. "
        "Rows limited to tt or to mismatch samples are shown"
        " for reference only, and comparator_offset is the nominal trip error, not the sigma of the row.",
        "",
        table,
        "",
        "## Misses",
        "",
    ]
    text += [f"- {bench}.{name}{' ' + at if at else ''} at {corner}: {value:.4g}, {limit_text(row)}"
             for bench, name, at, corner, value, row in missed] or ["None."]
    text += ["", "## Failed runs", ""]
    text += [f"- {run.bench} at {run.corner}: {'; '.join(run.problems)} (log {OUT / run.corner / run.bench}.log)"
             for run in failed] or ["None."]
    text += ["", "## Runs", "", "| Bench | Crossing | Wall (s) | CPU (s) | Netlist md5 (cells.spice of the run) | Views |",
             "|---|---|---|---|---|---|"]
    text += [f"| {run.bench} | {run.corner} | {run.wall:.0f} | {run.cpu:.0f} | {', '.join(sorted(run.netlists))} | "
             f"{run.views} |" for run in runs]
    for bench in dict.fromkeys(run.bench for run in runs):
        netlists = {md5sum for run in runs if run.bench == bench for md5sum in run.netlists}
        if len(netlists) > 1:
            text += ["", f"Note that the {bench} runs saw {len(netlists)} different netlists, because cells changed "
                         "while the block ran."]
    text += ["", "## Netlist state at the start of each block", ""] + states
    path.write_text("\n".join(text) + "\n")
    return missed, failed


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossing corners.")
    parser.add_argument("--channel", action="store_true", help="also run the channel at ss_cold_high and ff_hot_low")
    arguments = parser.parse_args()
    os.chdir(ROOT)

    # read the corners and limits
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(CONFIG).read_text())["corner"]}
    limits = tomllib.loads(Path(LIMITS).read_text())
    missing = [name for name in ALL if name not in corners]
    if missing:
        sys.exit(f"{CONFIG} lacks the corners {', '.join(missing)}")

    # validate the configuration
    check = subprocess.run(["signoff", "validate", CONFIG], capture_output=True, text=True)
    if check.returncode:
        sys.exit(f"signoff validate {CONFIG} failed:\n{check.stdout}{check.stderr}")

    blocks = BLOCKS + ([CHANNEL] if arguments.channel else [])
    total = sum(len(crossings) for _, benches in blocks for _, crossings, _, _ in benches)
    started = time.strftime("%Y-%m-%d %H:%M", time.gmtime())
    start = time.monotonic()
    OUT.mkdir(parents=True, exist_ok=True)
    print(f"{total} runs, {JOBS} at a time, into {OUT}", flush=True)

    # record the netlist state, then run each block
    runs, states, done = [], [], 0
    for block, benches in blocks:
        say(f"== {block}")
        states.append(block_state(block))
        batch = [Run(block, bench, corner, extra, required, corners[corner]["temp"])
                 for bench, crossings, extra, required in benches for corner in crossings]
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            for future in concurrent.futures.as_completed([pool.submit(run.execute) for run in batch]):
                run = future.result()
                done += 1
                say(f"[{done}/{total}] {run.bench} at {run.corner}, {run.wall:.0f} s: {run.status()}")
        runs += batch

    # write the summary
    summary = OUT / "summary.md"
    missed, failed = write_summary(summary, sys.argv[1:], started, runs, states, limits, corners,
                                   time.monotonic() - start)
    print(f"{len(runs)} runs, {len(failed)} failed, {len(missed)} misses; {summary}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
