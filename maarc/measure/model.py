"""Figures of the channel model."""

import math

import numpy as np

from .. import pattern
from .common import MeasureError, read_columns

LSB_V = 1.0 / pattern.FULL_SCALE
TOP_CODE = pattern.FULL_SCALE - 1
TAIL_STEPS = 7


def ramp_agreement(model_volts, transistor_volts):
    """Worst difference of two ramps sampled at the same clock edges, each taken as a fall from its first sample.

    Auto-zero stores the ramp's level before the first step, so only the fall reaches a code.
    Returns the worst absolute difference in volts and its index.
    """
    model = np.asarray(model_volts, dtype=float)
    transistor = np.asarray(transistor_volts, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or len(model) < 2:
        raise MeasureError(f"ramps of {model.shape} and {transistor.shape} samples do not pair")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise MeasureError("a ramp sample is not finite")
    difference = (model - model[0]) - (transistor - transistor[0])
    worst = int(np.argmax(np.abs(difference)))
    return float(abs(difference[worst])), worst


def sample(times, volts, instants):
    """Ramp at each instant, by linear interpolation; every instant must lie inside the record."""
    times = np.asarray(times, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise MeasureError(f"the record covers {times[0] * 1e6:.3f} to {times[-1] * 1e6:.3f} us, "
                           f"the samples need {instants.min() * 1e6:.3f} to {instants.max() * 1e6:.3f} us")
    return np.interp(instants, times, volts)


def ideal_codes(levels_lsb, mode="-6db", tail=TAIL_STEPS):
    """Codes of an ideal converter of the pattern, which reads the nearer end of the step that holds a level.

    The tail keeps the last width, and the code saturates at 4095, as the counter does.
    """
    widths = pattern.widths(mode)
    ends = np.array([0] + pattern.levels(mode) + [pattern.levels(mode)[-1] + widths[-1] * (step + 1)
                                                 for step in range(tail)], dtype=float)
    levels = np.asarray(levels_lsb, dtype=float)
    index = np.clip(np.searchsorted(ends, levels, side="left"), 1, len(ends) - 1)
    low, high = ends[index - 1], ends[index]
    codes = np.where(levels - low < (high - low) / 2, low, high)
    codes = np.where(levels <= 0, 0, codes)
    codes = np.where(levels > ends[-1], ends[-1], codes)
    return np.minimum(codes, TOP_CODE).astype(int)


def inside_range(levels_lsb, mode="-6db"):
    """Draws whose level lies a whole widest step below the last level of the pattern.

    Above that a draw can saturate at 4095, and the share that saturates follows the mean error, so
    a fixed error would change the spread of the codes. Both converters of a pair are judged on the
    same draws, chosen by level.
    """
    top = pattern.levels(mode)[-1] - max(pattern.widths(mode))
    return np.asarray(levels_lsb, dtype=float) <= top


def added_noise_db(model_codes, reference_codes):
    """Standard deviation of the model's codes over that of the reference, both with their means removed, in dB."""
    model = np.asarray(model_codes, dtype=float)
    reference = np.asarray(reference_codes, dtype=float)
    if model.shape != reference.shape or model.size < 2:
        raise MeasureError(f"{model.size} model codes and {reference.size} reference codes do not pair")
    spread = float(np.std(reference))
    if not spread > 0:
        raise MeasureError("the reference codes do not vary")
    return 20 * math.log10(float(np.std(model)) / spread)


def mean_error(codes, levels_lsb):
    """Mean of code minus level in LSB, the level clipped to the code range."""
    codes = np.asarray(codes, dtype=float)
    levels = np.clip(np.asarray(levels_lsb, dtype=float), 0, TOP_CODE)
    if codes.shape != levels.shape or codes.size == 0:
        raise MeasureError(f"{codes.size} codes and {levels.size} levels do not pair")
    return float(np.mean(codes - levels))


def worst(figures):
    """Largest figure and its key, from a dict."""
    if not figures:
        raise MeasureError("no figures to pick from")
    key = max(figures, key=lambda name: figures[name])
    return figures[key], key


def transition_levels(falls, offset_low, offset_high, level_low, level_high):
    """Input levels at which the code changes, from the ramp fall at each capture boundary.

    A column trips once the fall reaches its level less the offset, and the offset is linear in the
    level between the two points where it was taken, so each fall maps to one level.
    """
    if not level_high > level_low:
        raise MeasureError("the offset levels must rise")
    slope = (offset_high - offset_low) / (level_high - level_low)
    if not slope < 1:
        raise MeasureError(f"offset slope {slope:g} leaves no transition")
    falls = np.asarray(falls, dtype=float)
    return (falls + offset_low - slope * level_low) / (1 - slope)


def dnl(transitions, lsb=None):
    """DNL of every code between two transitions, in LSB of the mean width (or of lsb when given)."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or len(transitions) < 3:
        raise MeasureError(f"{transitions.size} transitions give no DNL")
    widths = np.diff(transitions)
    if np.any(widths <= 0):
        raise MeasureError(f"transition {int(np.argmax(widths <= 0)) + 1} does not rise")
    step = float(np.mean(widths)) if lsb is None else lsb
    return widths / step - 1


def worst_dnl(values):
    """Largest absolute DNL and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no DNL values")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def read_rows(path, columns):
    """Rows of numbers from a file, each with the given count."""
    rows = read_columns(path, count=columns)
    return np.array(rows, dtype=float)


def read_parameters(path, keys):
    """Model parameter file as a dict; every key must be present once with a finite value."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, word = line.partition("=")
        name, word = name.strip(), word.strip()
        if not equals or not name.isidentifier() or not word or " " in word:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} reads {word}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is {value}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        if name not in keys:
            raise MeasureError(f"{path}:{number}: unknown key {name}")
        values[name] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return values
