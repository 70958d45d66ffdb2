#!/usr/bin/env python3
"""Model bench: block simulations, the transistor ramp and the channel model."""

import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
from logic_bench import default_latency  # noqa: E402
import ramp  # noqa: E402
from maarc import pattern  # noqa: E402
from maarc.measure import model, ramp_error  # noqa: E402
from maarc.measure.common import TRANSIENT_ERRORS, MeasureError, run, run_deck, tool  # noqa: E402

SOURCES = ["rtl/maarc_sequencer.sv", "rtl/maarc_column_latch.sv", "model/maarc_channel.sv", "benches/model_top.sv"]
PERIOD = ramp_error.PERIOD_S
FIRST_CLOCK = ramp_error.FIRST_CLOCK
LSB = model.LSB_V
ELECTRON_V = 1.0 / pattern.SATURATION_ELECTRONS

# Noise levels in electrons, log-spaced, with 32 paired draws of each level in every row
NOISE_LEVELS = [100 * 200 ** (index / 8) for index in range(9)]
NOISE_COLUMNS = 32 * len(NOISE_LEVELS)
NOISE_ROWS = 128
NOISE_SEED = 20_000
MODEL_SEED = 1

# Linear-mode check of the transition levels
LINEAR_COLUMNS = 512
LINEAR_SEED = 4_095


def compile_model(image, columns):
    command = [tool("iverilog"), "-g2012", "-s", "model_top", f"-Pmodel_top.COLUMNS={columns}", "-o", str(image)]
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:400]}")


def simulate(name, image, params, levels, mode, latency, columns, ramp_path=None):
    """Run the model top on a levels file and return the codes, one row each."""
    codes = pathlib.Path(f"{name}_codes.txt")
    command = [tool("vvp"), "-n", str(image), f"+maarc_params={params}", f"+maarc_seed={MODEL_SEED}",
               f"+levels={levels}", f"+codes={codes}", f"+mode={mode}", f"+latency={latency}"]
    if ramp_path:
        command.append(f"+ramp={ramp_path}")
    print(f"# running the model: {name}", flush=True)
    begin = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    pathlib.Path(f"{name}.log").write_text(log)
    print(f"# vvp took {time.monotonic() - begin:.1f} s", flush=True)
    if result.returncode != 0 or re.search(r"FATAL|error", log, re.I):
        raise MeasureError(f"vvp failed on {name}, see {name}.log")
    return model.read_rows(codes, columns)


def write_levels(path, volts):
    rows = np.asarray(volts)
    lines = [f"rows {rows.shape[0]}"] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def agreement(model_ramp):
    """Model ramp against the transistor ramp at every clock edge of the pattern and tail."""
    times, volts = ramp_error.read_ramp("ramp.txt")
    edges = len(pattern.widths("-6db")) + model.TAIL_STEPS + 1
    clocks = FIRST_CLOCK + np.arange(edges)
    table = {int(row[0]): row[1] for row in model_ramp}
    missing = [clock for clock in clocks if clock not in table]
    if missing:
        raise MeasureError(f"the model ramp has no sample at clock {missing[0]}")
    modelled = np.array([table[clock] for clock in clocks])
    transistor = model.sample(times, volts, clocks * PERIOD)
    difference, index = model.ramp_agreement(modelled, transistor)
    level = ramp_error.ideal_levels("-6db")[index]
    signed = (modelled[index] - modelled[0]) - (transistor[index] - transistor[0])
    print(f"# {edges} clock edges from clock {FIRST_CLOCK}; worst at clock {clocks[index]} (edge {index}, "
          f"level {level} LSB), model minus transistor {signed * 1e3:+.4f} mV")
    print(f"# fall to the last edge: model {(modelled[0] - modelled[-1]) / LSB:.3f} LSB, "
          f"transistor {(transistor[0] - transistor[-1]) / LSB:.3f} LSB")
    print(f"ramp_agreement_mv = {difference * 1e3:.4f}")
    print(f"ramp_agreement_clock = {clocks[index]}")


def added_noise(codes, electrons):
    """Added noise at every level from paired draws, and the worst level."""
    levels_lsb = electrons * ELECTRON_V / LSB
    figures = {}
    print("# level (e-)  draws  inside  shot (LSB)  model (LSB)  ideal (LSB)  added (dB)  against shot (dB)  mean error (LSB)")
    for index, mean in enumerate(NOISE_LEVELS):
        columns = slice(index, None, len(NOISE_LEVELS))
        inside = model.inside_range(levels_lsb[:, columns].ravel())
        if inside.sum() < 100:
            raise MeasureError(f"{int(inside.sum())} draws at {mean:.0f} e- lie inside the code range")
        modelled = codes[:, columns].ravel()[inside]
        drawn = levels_lsb[:, columns].ravel()[inside]
        reference = model.ideal_codes(drawn)
        added = model.added_noise_db(modelled, reference)
        shot = model.added_noise_db(modelled, np.clip(drawn, 0, model.TOP_CODE))
        error = model.mean_error(modelled, drawn)
        figures[f"{mean:.0f}"] = added
        print(f"# {mean:10.0f}  {inside.size:5d}  {modelled.size:6d}  {np.std(drawn):10.3f}  {np.std(modelled):11.3f}  "
              f"{np.std(reference):11.3f}  {added:10.3f}  {shot:17.3f}  {error:+16.3f}")
    value, key = model.worst(figures)
    print(f"# worst at {key} e-")
    print(f"added_noise_db = {value:.4f}")
    print(f"added_noise_level_e = {float(key):.0f}")


def linear_dnl(image, params, latency, folder):
    """DNL of linear mode from the transition levels of one row, checked against seeded conversions."""
    values = model.read_parameters(params, model_blocks.KEYS)
    quiet = folder / "maarc_params_quiet.txt"
    text = pathlib.Path(params).read_text()
    quiet.write_text(re.sub(r"^noise_v = .*$", "noise_v = 0.0", text, flags=re.M))

    generator = np.random.default_rng(LINEAR_SEED)
    levels_lsb = generator.uniform(0.0, pattern.FULL_SCALE, size=(1, LINEAR_COLUMNS))
    write_levels("linear_levels.txt", levels_lsb * LSB)
    codes = simulate("linear", image, quiet, "linear_levels.txt", 1, latency, LINEAR_COLUMNS, "linear_ramp.txt")[0]

    # transition levels from the ramp one comparator delay before each capture edge
    record = np.array(model.read_rows("linear_ramp.txt", 3))
    start = record[record[:, 0] == FIRST_CLOCK]
    if len(start) != 1:
        raise MeasureError(f"the linear ramp has no sample at clock {FIRST_CLOCK}")
    falls = start[0, 1] - record[:, 2]
    transitions = model.transition_levels(falls, values["offset_low_v"], values["offset_high_v"],
                                          values["offset_low_level_v"], values["offset_high_level_v"]) / LSB

    # every seeded conversion must read the code that the transitions give
    inside = (codes >= 1) & (codes <= model.TOP_CODE - 1)
    index = np.searchsorted(transitions, levels_lsb[0], side="left")
    shifts = set((codes[inside] - index[inside]).astype(int))
    if len(shifts) != 1:
        raise MeasureError(f"the conversions disagree with the transitions by {sorted(shifts)} codes")
    shift = shifts.pop()
    print(f"# {int(inside.sum())} of {LINEAR_COLUMNS} seeded conversions read the codes that the transitions give")

    first, last = 1 - shift - 1, model.TOP_CODE - 1 - shift
    if first < 0 or last >= len(transitions):
        raise MeasureError(f"the linear row holds transitions {0} to {len(transitions) - 1}, codes 1 to 4094 need {first} to {last}")
    values_dnl = model.dnl(transitions[first:last + 1])
    worst, at = model.worst_dnl(values_dnl)
    step = np.mean(np.diff(transitions[first:last + 1]))
    inner, inner_at = model.worst_dnl(values_dnl[1:-1])
    print(f"# linear step {step:.5f} LSB; DNL of codes 1, 2, 4093 and 4094: "
          + ", ".join(f"{values_dnl[code - 1]:+.4f}" for code in (1, 2, 4093, 4094)) + " LSB")
    print(f"# worst DNL at code {at + 1}: {values_dnl[at]:+.4f} LSB; "
          f"over codes 2 to 4093 {inner:.4f} LSB at code {inner_at + 2}")
    print(f"linear_dnl_lsb = {worst:.4f}")


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_DIR"):
        if name not in os.environ:
            raise MeasureError(f"{name} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    os.chdir(folder)
    begin = time.monotonic()
    print(f"# corner {os.environ.get('SIGNOFF_CORNER')}, {os.environ['SIGNOFF_VDD']} V, "
          f"{os.environ.get('SIGNOFF_TEMP')} C", flush=True)

    # block parameters
    params = folder / "maarc_params.txt"
    values = model_blocks.make(params, folder / "blocks")

    # transistor ramp with the ramp bench's deck, trimmed by the ramp bench's trim deck in the block runs
    run_deck("ramp", ramp.tran_deck(os.environ, values["iref_trim"], "3n"), TRANSIENT_ERRORS)
    print(f"# IREF trim {values['iref_trim']:.6f}, from the trim deck of the block runs")

    # model runs
    latency = default_latency()
    delay_clocks = (values["lag_s"] + values["delay_s"]) / PERIOD + 2
    print(f"# LATENCY {latency}; lag, comparator and synchroniser take {delay_clocks:.2f} clocks", flush=True)
    columns = NOISE_COLUMNS
    compile_model("model_noise.vvp", columns)
    generator = np.random.default_rng(NOISE_SEED)
    means = np.tile(NOISE_LEVELS, (NOISE_ROWS, columns // len(NOISE_LEVELS)))
    electrons = generator.poisson(means).astype(float)
    write_levels("noise_levels.txt", electrons * ELECTRON_V)
    codes = simulate("noise", "model_noise.vvp", params, "noise_levels.txt", 0, latency, columns, "model_ramp.txt")

    agreement(model.read_rows("model_ramp.txt", 3))
    added_noise(codes, electrons)

    compile_model("model_linear.vvp", LINEAR_COLUMNS)
    linear_dnl("model_linear.vvp", params, latency, folder)
    print(f"# model bench took {time.monotonic() - begin:.1f} s")
    return 0


if __name__ == "__main__":
    run(main)
