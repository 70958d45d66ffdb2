import json
import pathlib
import shutil
import subprocess

import pytest

from maarc import pattern

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "rtl_rows.json"
SOURCES = ["rtl/maarc_sequencer.sv", "rtl/maarc_column_latch.sv", "rtl/maarc_cosim.sv", "tests/tb_maarc_logic.sv"]
FIRST_CODES = [0, 78, 176, 314, 486, 701, 953, 1247, 1575, 1944, 2354, 2805, 3297, 3817]
CONVERSION_FIRST = 157
TAIL_STEPS = 7
MODE_CHANGE_AT = 300
RELEASE_AT = 20
COLUMNS = 7


def mode_name(mode):
    return "linear" if mode == 1 else "-6db"


def row_length(mode):
    return CONVERSION_FIRST + len(pattern.widths(mode_name(mode))) + TAIL_STEPS


def extended_levels(mode):
    """Counter value of every conversion and tail clock."""
    levels = pattern.levels(mode_name(mode))
    last = pattern.widths(mode_name(mode))[-1]
    return levels + [min(levels[-1] + last * (step + 1), 4095) for step in range(TAIL_STEPS)]


def trip_start(column, latency):
    """Row clock during which the trip input is asserted, or None."""
    if "crossing" in column:
        # the delay from the crossing to the capture equals LATENCY
        return CONVERSION_FIRST + column["crossing"] + latency - 2
    if "tripped_at" in column:
        return column["tripped_at"]
    if column.get("tripped_from_start"):
        return -1
    return None


def expected_code(row, column):
    start = trip_start(column, row["latency"])
    if start is None:
        return 4095
    last = row_length(row["mode"]) - 1
    # the first capture closes clock CONVERSION_FIRST + LATENCY - 1, whose bus still reads 0
    capture = max(start + 2, CONVERSION_FIRST + row["latency"] - 1)
    if capture > last:
        return 4095
    index = capture - CONVERSION_FIRST - row["latency"]
    return 0 if index < 0 else extended_levels(row["mode"])[index]


def build(case):
    """Input vectors per period and the start period of each row."""
    rows = case["rows"]
    idle = case["reset_periods"] + case["idle_periods"]
    starts, period = [], idle
    for row in rows:
        starts.append(period)
        period += row_length(row["mode"])
    total = period + 30
    reset = [p >= case["reset_periods"] for p in range(total)]
    start = [False] * total
    mode = [rows[0]["mode"]] * total
    latency = [rows[0]["latency"]] * total
    trip = [[False] * total for _ in range(COLUMNS)]

    # START from the idle period until mid-way through the last row
    for p in range(idle, starts[-1] + MODE_CHANGE_AT):
        start[p] = True

    for index, row in enumerate(rows):
        # apply the next row's mode and latency mid-row
        if index > 0:
            for p in range(starts[index - 1] + MODE_CHANGE_AT, total):
                mode[p] = row["mode"]
                latency[p] = row["latency"]
        end = starts[index + 1] + RELEASE_AT if index + 1 < len(rows) else total
        for column, spec in enumerate(row["columns"]):
            first = trip_start(spec, row["latency"])
            if first is not None:
                begin = 0 if index == 0 and spec.get("tripped_from_start") else starts[index] + first + 1
                for p in range(begin, end):
                    trip[column][p] = True
            if "before_window" in spec:
                low, high = spec["before_window"]
                for p in range(starts[index] + low + 1, starts[index] + high + 2):
                    trip[column][p] = True

    # vector p is applied in period p - 1 and sampled at the edge that starts period p,
    # so a trip asserted during row clock c sits in vector c + 1
    vectors = []
    for p in range(total):
        trip_n = sum((0 if trip[column][p] else 1) << column for column in range(COLUMNS))
        word = (reset[p] << 13) | (start[p] << 12) | (mode[p] << 10) | (latency[p] << 7) | trip_n
        vectors.append(f"{word:04x}")
    return vectors, starts


def parse_trace(text):
    periods = []
    for line in text.splitlines():
        number, out_hex, bus_hex, window = line.split()
        if any(letter in out_hex + bus_hex + window for letter in "xXzZ"):
            periods.append(None)
            continue
        out = int(out_hex, 16)
        periods.append({
            "dac": out >> 89,
            "ramp_rst": (out >> 88) & 1, "az_in": (out >> 87) & 1, "az_out": (out >> 86) & 1,
            "pix_rst": (out >> 85) & 1, "pix_tx": (out >> 84) & 1,
            "codes": [(out >> (12 * column)) & 0xFFF for column in range(COLUMNS)],
            "bus": int(bus_hex, 16), "window": int(window),
        })
    return periods


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp are required"
    folder = tmp_path_factory.mktemp("rtl")
    case = json.loads(CASE.read_text())
    vectors, starts = build(case)
    (folder / "stimulus.hex").write_text("\n".join(vectors) + "\n")
    print(f"\ncompiling {len(SOURCES)} sources", flush=True)
    subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(folder / "tb.vvp"), "-s", "tb_maarc_logic",
                    *[str(ROOT / source) for source in SOURCES]], check=True)
    print(f"simulating {len(vectors)} periods, rows at {starts}", flush=True)
    result = subprocess.run([vvp, "-n", str(folder / "tb.vvp"), f"+stimulus={folder / 'stimulus.hex'}",
                             f"+trace={folder / 'trace.txt'}"], capture_output=True, text=True, check=True)
    assert "error" not in result.stdout, result.stdout
    periods = parse_trace((folder / "trace.txt").read_text())
    assert len(periods) == len(vectors)
    return case, starts, periods


def test_pattern_tables():
    assert len(pattern.widths("-6db")) == 607
    assert len(pattern.widths("linear")) == 4095
    assert list(pattern.first_codes("-6db").values()) == FIRST_CODES
    assert list(pattern.first_codes("linear").values()) == [0]


def test_no_unknown_after_reset(run):
    _, _, periods = run
    unknown = [index for index, period in enumerate(periods[1:], 1) if period is None]
    assert not unknown, f"X or Z in periods {unknown[:10]}"


def test_idle_after_reset(run):
    case, starts, periods = run
    for period in periods[1:starts[0]]:
        assert period["dac"] == 0 and period["ramp_rst"] == period["az_in"] == period["az_out"] == 1
        assert period["pix_rst"] == period["pix_tx"] == 0
        assert period["codes"] == [0] * COLUMNS


@pytest.mark.parametrize("index", range(4))
def test_row_phases(run, index):
    case, starts, periods = run
    row = case["rows"][index]
    print(f"row {index}: mode {row['mode']}, latency {row['latency']}", flush=True)
    length = row_length(row["mode"])
    widths = pattern.widths(mode_name(row["mode"]))
    trace = periods[starts[index]:starts[index] + length]
    assert [p["pix_rst"] for p in trace] == [int(c < 89) for c in range(length)]
    assert [p["ramp_rst"] for p in trace] == [int(c < 80) for c in range(length)]
    assert [p["az_in"] for p in trace] == [int(30 <= c <= 111) for c in range(length)]
    assert [p["az_out"] for p in trace] == [int(30 <= c <= 121) for c in range(length)]
    assert [p["pix_tx"] for p in trace] == [int(128 <= c <= 143) for c in range(length)]
    expected_dac = [0] * CONVERSION_FIRST + widths + [widths[-1]] * TAIL_STEPS
    assert [p["dac"] for p in trace] == expected_dac

    # step count and first codes seen on the DAC
    steps = [p["dac"] for p in trace[CONVERSION_FIRST:length - TAIL_STEPS]]
    assert len(steps) == (4095 if row["mode"] == 1 else 607)
    firsts, code = {}, 0
    for width in steps:
        firsts.setdefault(width, code)
        code += width
    assert list(firsts.values()) == ([0] if row["mode"] == 1 else FIRST_CODES)


@pytest.mark.parametrize("index", range(4))
def test_bus_delay_and_window(run, index):
    case, starts, periods = run
    row = case["rows"][index]
    latency, length = row["latency"], row_length(row["mode"])
    levels = extended_levels(row["mode"])
    opening = starts[index] + CONVERSION_FIRST + latency
    seen = len(levels) - latency
    bus = [periods[opening + step]["bus"] for step in range(seen)]
    assert bus == levels[:seen]
    assert periods[opening - 1]["bus"] == 0

    # tail steps that reach the bus inside the row read the saturated counter
    tail = bus[len(levels) - TAIL_STEPS:]
    assert tail == [4095] * len(tail)
    if latency == 0:
        assert len(tail) == TAIL_STEPS
    window = [periods[starts[index] + c]["window"] for c in range(length)]
    assert window == [int(CONVERSION_FIRST + latency - 1 <= c) for c in range(length)]


@pytest.mark.parametrize("index", range(4))
def test_captured_codes(run, index):
    case, starts, periods = run
    row = case["rows"][index]
    expected = [expected_code(row, column) for column in row["columns"]]
    print(f"row {index}: expected codes {expected}", flush=True)
    end = starts[index] + row_length(row["mode"])
    following = starts[index + 1] + row_length(case["rows"][index + 1]["mode"]) if index + 1 < len(starts) else len(periods)
    for period in range(end, following):
        assert periods[period]["codes"] == expected, f"period {period}"

    # codes of the row before stay until the end of this row's tail
    before = [expected_code(case["rows"][index - 1], column) for column in case["rows"][index - 1]["columns"]] if index else [0] * COLUMNS
    assert periods[end - 1]["codes"] == before


def test_expected_codes_cover_the_rules():
    case = json.loads(CASE.read_text())
    rows = case["rows"]
    codes = [[expected_code(row, column) for column in row["columns"]] for row in rows]
    # first code when tripped at the opening, preset when never tripped, saturation in the tail
    assert codes[0] == [0, 51, 4095, 4095, 4083, 0, 1]
    assert codes[1] == [1001, 4095, 1, 4095, 0, 2001, 4095]
    assert codes[2] == [4083, 78, 4095, 4095, 2, 953, 1]
    assert codes[3] == [2, 80, 0, 4095, 3999, 4095, 31]


def test_idle_after_last_row(run):
    case, starts, periods = run
    end = starts[-1] + row_length(case["rows"][-1]["mode"])
    for period in periods[end:]:
        assert period["dac"] == 0 and period["ramp_rst"] == period["az_in"] == period["az_out"] == 1
        assert period["window"] == 0
