"""MAARC logic through the stock flow."""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maarc.measure.common import MeasureError, run  # noqa: E402

RUN = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "maarc_logic.sdc"
TIMING = ROOT / "flow" / "corner_timing.tcl"
CORNERS = ("slow", "fast")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FLOW_VARIABLES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")

# Slacks beyond this are OpenSTA's infinity, which means that no path was timed.
LARGEST_SLACK_NS = 1e6


def number(text, where):
    """A float from text that is exactly one number."""
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: '{text[:40]}' is not a number")
    return float(text)


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def route_violations(log, report):
    """Violations after the final detailed route, from its log and its DRC report, which must agree."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$", log, re.M)
    if not counts:
        raise MeasureError("the route log has no count of violations")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.M):
        raise MeasureError("the route log does not show the detailed route completing")
    logged = number(counts[-1], "route log")
    if logged != int(logged) or logged < 0:
        raise MeasureError(f"route log: {counts[-1]} is not a count")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != logged:
        raise MeasureError(f"the route log counts {int(logged)} violations and the DRC report lists {listed}")
    return listed


def corner_slacks(text, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    names = re.findall(r"^corner = (\S+)\s*$", text, re.M)
    if names != [corner]:
        raise MeasureError(f"timing log of the {corner} corner names corners {names}")
    setup_hold = []
    for kind in ("setup", "hold"):
        values = re.findall(rf"^{kind}_slack_ns = (.*)$", text, re.M)
        if len(values) != 1:
            raise MeasureError(f"{corner} timing log holds {len(values)} {kind} slacks, one expected")
        value = number(values[0], f"{corner} {kind} slack")
        if abs(value) >= LARGEST_SLACK_NS:
            raise MeasureError(f"{corner} {kind} slack {value:g} ns: no path was timed")
        setup_hold.append(value)
    setup = re.search(r"^check_setup\n(.*?)^end check_setup$", text, re.M | re.S)
    if not setup:
        raise MeasureError(f"{corner} timing log has no check_setup section")
    if setup.group(1).strip():
        raise MeasureError(f"{corner} check_setup: {setup.group(1).strip().splitlines()[0]}")
    annotation = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if not annotation:
        raise MeasureError(f"{corner} timing log has no parasitic annotation report")
    drivers = annotation.group(2).split()
    if len(drivers) != int(annotation.group(1)):
        raise MeasureError(f"{corner} annotation report lists {len(drivers)} of {annotation.group(1)} drivers")
    # The tree's load cells balance its leaves and drive no net, so only they may lack parasitics.
    loaded = [driver for driver in drivers if not driver.startswith("clkload")]
    if loaded:
        raise MeasureError(f"{corner}: {len(loaded)} drivers without parasitics, {loaded[0]} first")
    return tuple(setup_hold)


def design_size(text):
    """Die area in um2 and standard cell count from the final report's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"final metrics: {error}") from None
    found = []
    for key in ("finish__design__die__area", "finish__design__instance__count__stdcell"):
        if key not in metrics:
            raise MeasureError(f"final metrics have no {key}")
        found.append(number(str(metrics[key]), key))
    return found[0], int(found[1])


def flow_variables(work):
    """Folders and Liberty lists as the flow itself resolves them."""
    result = subprocess.run([str(RUN), str(work)] + [f"print-{name}" for name in FLOW_VARIABLES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"flow/run.sh could not print its variables: {result.stderr.strip()[-200:]}")
    found = dict(re.findall(r"^([A-Z_]+): (.*)$", result.stdout, re.M))
    missing = [name for name in FLOW_VARIABLES if not found.get(name, "").strip()]
    if missing:
        raise MeasureError(f"the flow does not set {', '.join(missing)}")
    return found


def run_flow(work, log_path):
    """Run the stock flow and report each step as its log appears."""
    print(f"# flow: running flow/run.sh in {work}", flush=True)
    begin = time.monotonic()
    seen = set()
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(RUN), str(work)], stdout=log, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(5)
            for step in sorted(work.glob("logs/*/*/*/*.log")):
                if step.name not in seen and not step.stem.endswith(".tmp"):
                    seen.add(step.name)
                    print(f"# flow: {step.stem} at {time.monotonic() - begin:.0f} s", flush=True)
    print(f"# flow: finished with status {process.returncode} after {time.monotonic() - begin:.0f} s", flush=True)
    if process.returncode != 0:
        raise MeasureError(f"the flow failed with status {process.returncode}, see {log_path}")


def corner_timing(corner, liberty, results, folder):
    """Run OpenSTA on the routed netlist and SPEF with one corner's Liberty."""
    log_path = folder / f"timing_{corner}.log"
    environment = dict(os.environ, MAARC_CORNER=corner, MAARC_LIBERTY=liberty, MAARC_SDC=str(SDC),
                       MAARC_NETLIST=str(results / "6_final.v"), MAARC_SPEF=str(results / "6_final.spef"))
    print(f"# timing: {corner} corner with {liberty}", flush=True)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING)],
                            capture_output=True, text=True, env=environment)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"sta failed at the {corner} corner, see {log_path}")
    if re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise MeasureError(f"sta reported an error at the {corner} corner, see {log_path}")
    return corner_slacks(log_path.read_text(), corner)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set") from None
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)

    # Run the stock flow
    run_flow(work, folder / "flow.log")
    variables = flow_variables(work)
    results = pathlib.Path(variables["RESULTS_DIR"])
    reports = pathlib.Path(variables["REPORTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])

    # Count the routing violations
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    print(f"# route: {violations} violations after the final detailed route", flush=True)

    # Time each corner on its own
    slacks = {}
    for corner in CORNERS:
        slacks[corner] = corner_timing(corner, variables[f"{corner.upper()}_LIB_FILES"], results, folder)
        print(f"# timing: {corner} setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns", flush=True)

    area, cells = design_size(read(logs / "6_report.json"))

    # Print the figures
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"die_area_um2 = {area:.1f}")
    print(f"cell_count = {cells}")
    return 0


if __name__ == "__main__":
    run(main)
