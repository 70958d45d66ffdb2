import importlib.util
import math
import pathlib
import re
import subprocess
import sys

import pytest

from maarc.measure.common import MeasureError
from maarc.measure.noise import band_power, device_of, main, matches, read_raw, sources, window

EULER = 0.5772156649015329
HOLD = 1e-6


def log_sweep(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def write_raw(path, vectors):
    """An ASCII raw file as ngspice writes a noise plot."""
    names = [name for name, _ in vectors]
    points = len(vectors[0][1])
    lines = [
        "Title: test", "Date: now", "Plotname: Noise Spectral Density Curves", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[0][1][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in vectors[1:]]
    path.write_text("\n".join(lines) + "\n")


def noise_plot(frequencies, gain, parts):
    """Vectors of a noise plot with the given sources, each a list of output densities."""
    total = [math.sqrt(sum(values[k] ** 2 for values in parts.values())) for k in range(len(frequencies))]
    vectors = [("frequency", frequencies), ("inoise_spectrum", [value / gain for value in total])]
    for name, values in parts.items():
        vectors.append((name + "_idid", values))
        vectors.append((name, [1e3] * len(frequencies)))
    vectors.append(("onoise_spectrum", total))
    return vectors


def test_window_passes_white_noise_once():
    # 2 sin^2 averages to 1, and is 0 at multiples of 1/T and 2 at odd half multiples
    assert window(0, HOLD) == 0
    assert window(1 / HOLD, HOLD) == pytest.approx(0, abs=1e-20)
    assert window(0.5 / HOLD, HOLD) == pytest.approx(2)


def test_white_noise_to_a_whole_number_of_periods():
    # flat density S0 to F with F T = 100: S0 (F - sin(2 pi F T) / (2 pi T)) = S0 F, less the part below 1 Hz
    density = 3e-8
    frequencies = log_sweep(1, 100 / HOLD, 20)
    power = band_power(frequencies, [density] * len(frequencies), HOLD)
    assert power == pytest.approx(density**2 * 100 / HOLD, rel=1e-6)
    assert band_power(frequencies, [density] * len(frequencies)) == pytest.approx(density**2 * (100 / HOLD - 1))


def test_white_noise_through_one_pole():
    # S0 / (1 + (f/fp)^2) through the window gives S0 (pi/2) fp (1 - exp(-2 pi fp T))
    density, pole = 1e-7, 50e3
    frequencies = log_sweep(1, 1e11, 50)
    densities = [density / math.sqrt(1 + (f / pole) ** 2) for f in frequencies]
    expected = density**2 * math.pi / 2 * pole * (1 - math.exp(-2 * math.pi * pole * HOLD))
    assert band_power(frequencies, densities, HOLD) == pytest.approx(expected, rel=2e-3)
    # without the window the same spectrum gives S0 (pi/2) fp, 3.7 times more here
    assert band_power(frequencies, densities) == pytest.approx(density**2 * math.pi / 2 * pole, rel=2e-3)


def test_flicker_noise_through_the_window():
    # K/f from far below to far above 1/T: K (ln(f2/f1) - Ci(2 pi f2 T) + Ci(2 pi f1 T)), where
    # Ci(x) is gamma + ln(x) for small x and 0 for large x, so K (gamma + ln(2 pi f2 T))
    flicker = 4e-12
    frequencies = log_sweep(1e-4 / HOLD, 1e4 / HOLD, 50)
    densities = [math.sqrt(flicker / f) for f in frequencies]
    expected = flicker * (EULER + math.log(2 * math.pi * 1e4))
    assert band_power(frequencies, densities, HOLD) == pytest.approx(expected, rel=1e-3)
    # the window takes away 8 decades' worth below 1/T
    assert band_power(frequencies, densities) == pytest.approx(flicker * math.log(1e8), rel=1e-3)


def test_noise_far_below_one_over_hold_cancels():
    # flat to F with F T = 1e-3: S0 F (2 pi F T)^2 / 6
    density = 1e-6
    frequencies = log_sweep(1e-3, 1e-3 / HOLD, 50)
    expected = density**2 * (1e-3 / HOLD) * (2 * math.pi * 1e-3) ** 2 / 6
    assert band_power(frequencies, [density] * len(frequencies), HOLD) == pytest.approx(expected, rel=1e-3)


def test_bad_spectra_are_refused():
    with pytest.raises(MeasureError):
        band_power([1, 2], [1], HOLD)
    with pytest.raises(MeasureError):
        band_power([2, 1], [1, 1], HOLD)
    with pytest.raises(MeasureError):
        band_power([1, 2], [1, -1], HOLD)


def test_device_paths():
    assert device_of("onoise_n.xdut.xpre.xm1.nsg13_hv_pmos_idid") == "xdut.xpre.xm1"
    assert device_of("onoise_n.xbias.xr1.nr1_body thermal noise") == "xbias.xr1"
    assert device_of("onoise_r.xdut.xcc.r1_thermal") == "xdut.xcc"
    assert device_of("onoise_rpix_thermal") == "rpix_thermal"


def test_fragments_with_a_dot_end_a_segment():
    assert matches("xdut.x1", "xdut.x1.")
    assert not matches("xdut.x16", "xdut.x1.")
    assert matches("xdut.x16", "xdut.x1")
    assert matches("xdut.xsp.xm", "xdut.xsp")
    assert matches("xbias.xrt1", "xbias.xr")


def test_device_totals_are_left_out():
    vectors = [
        ("frequency", [1, 2]),
        ("onoise_n.xa.xm1.nmos", [9, 9]),
        ("onoise_n.xa.xm1.nmos_idid", [1, 1]),
        ("onoise_n.xa.xm1.nmos_flicker", [2, 2]),
        ("onoise_n.xb.xr1.nr1_body thermal noise", [3, 3]),
        ("onoise_spectrum", [4, 4]),
    ]
    found = sources(vectors)
    assert sorted(found) == ["xa.xm1", "xb.xr1"]
    assert found["xa.xm1"] == [[1, 1], [2, 2]]


def make_pair(tmp_path, stored_parts, compare_parts, gains=(20.0, 500.0)):
    paths = []
    for name, parts, gain in (("stored", stored_parts, gains[0]), ("compare", compare_parts, gains[1])):
        path = tmp_path / f"{name}.raw"
        write_raw(path, noise_plot(SWEEP, gain, parts))
        paths.append(path)
    return paths


def flat(density):
    return [density] * len(SWEEP)


def last_figure(text):
    line = text.strip().splitlines()[-1]
    name, _, value = line.partition(" = ")
    assert name == "noise_uv"
    return float(value)


def term(text, label):
    match = re.search(rf"{label} ([0-9.]+) uV", text)
    assert match, f"no {label} in the output"
    return float(match.group(1))


# flat to 1 GHz, which holds a whole number of periods of 1 us, so each source gives S^2 F
SWEEP = log_sweep(1, 1e9, 20)
BAND = math.sqrt(1e9)


def test_known_terms_add_in_power(tmp_path, capsys):
    stored, compare = make_pair(
        tmp_path,
        {"onoise_n.xdut.xpre.xm1.pmos": flat(2e-6), "onoise_n.xdut.xst2.xmn.nmos": flat(1e-6)},
        {"onoise_n.xdut.xpre.xm1.pmos": flat(50e-6), "onoise_n.xbias.xr1.nr1": flat(1e-8)},
    )
    main(["--stored", str(stored), "--compare", str(compare), "--hold", "1e-6", "--stage2", "xst2"])
    out = capsys.readouterr().out
    stored_uv = math.hypot(2e-6, 1e-6) * BAND / 20 * 1e6
    compare_uv = math.hypot(50e-6, 1e-8) * BAND / 500 * 1e6
    assert term(out, "stored term") == pytest.approx(stored_uv, rel=1e-4)
    assert term(out, "comparison term") == pytest.approx(compare_uv, rel=1e-4)
    assert term(out, "preamp and bias") == pytest.approx(2e-6 * BAND / 20 * 1e6, rel=1e-3)
    assert term(out, "stage 2 loop") == pytest.approx(1e-6 * BAND / 20 * 1e6, rel=1e-3)
    assert last_figure(out) == pytest.approx(math.hypot(stored_uv, compare_uv), rel=1e-4)


def test_stored_and_comparison_are_not_swapped(tmp_path, capsys):
    stored, compare = make_pair(tmp_path, {"onoise_n.xdut.xpre.xm1.pmos": flat(1e-6)},
                                {"onoise_n.xdut.xpre.xm1.pmos": flat(1e-7)}, gains=(10.0, 10.0))
    main(["--stored", str(stored), "--compare", str(compare), "--hold", "1e-6"])
    first = capsys.readouterr().out
    main(["--stored", str(compare), "--compare", str(stored), "--hold", "1e-6"])
    second = capsys.readouterr().out
    assert last_figure(first) == pytest.approx(last_figure(second))
    assert term(first, "stored term") == pytest.approx(10 * term(first, "comparison term"), rel=1e-3)
    assert term(second, "comparison term") == pytest.approx(10 * term(second, "stored term"), rel=1e-3)


def test_missing_expected_source_fails(tmp_path):
    stored, compare = make_pair(tmp_path, {"onoise_n.xdut.xpre.xm1.pmos": flat(1e-6)},
                                {"onoise_n.xdut.xpre.xm1.pmos": flat(1e-6)})
    with pytest.raises(MeasureError, match="xbias.xr"):
        main(["--stored", str(stored), "--compare", str(compare), "--hold", "1e-6", "--expect", "xbias.xr"])


def test_missing_and_garbled_files_fail(tmp_path):
    stored, compare = make_pair(tmp_path, {"onoise_n.xdut.xpre.xm1.pmos": flat(1e-6)},
                                {"onoise_n.xdut.xpre.xm1.pmos": flat(1e-6)})
    with pytest.raises(MeasureError):
        main(["--stored", str(tmp_path / "absent.raw"), "--compare", str(compare), "--hold", "1e-6"])

    # a number replaced by text, and a file cut short
    text = stored.read_text()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("e-06", "e-0x", 1))
    with pytest.raises(MeasureError):
        read_raw(garbled)
    short = tmp_path / "short.raw"
    short.write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError):
        read_raw(short)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")

    # the command exits non-zero
    result = subprocess.run(
        [sys.executable, "-m", "maarc.measure.noise", "--stored", str(garbled), "--compare", str(compare),
         "--hold", "1e-6"],
        capture_output=True, text=True, cwd=pathlib.Path(__file__).resolve().parents[1],
    )
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert "noise_uv" not in result.stdout


def load_bench():
    path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "comparator_noise.py"
    spec = importlib.util.spec_from_file_location("comparator_noise", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


EXTRACTED = """\
.subckt comparator_core VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2S D2R D2RS GP GM G2 G2R X XB
X1 AZOB AZ_OUT VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u
X2 GP AZ_IN VCM VSSA sg13_hv_nmos w=0.6u l=0.45u
X3 VCM AZ_IN GM VSSA sg13_hv_nmos w=0.6u l=0.45u
X4 SG AZOB VSSA VSSA sg13_hv_nmos w=0.3u l=20u
X10 D2S SG G2 VSSA sg13_hv_nmos w=0.6u l=0.45u
X11 D2 G2 VSSA VSSA sg13_hv_nmos w=1.4u l=0.45u
X12 G2R SG D2RS VSSA sg13_hv_nmos w=0.6u l=0.45u
X13 D2R G2R VSSA VSSA sg13_hv_nmos w=1.4u l=0.45u
X14 D3 D2R xst3_TAIL VDDA sg13_hv_pmos w=2u l=0.45u
X15 X GP xpre_TAIL VDDA sg13_hv_pmos w=18u l=0.4u
X16 OUT D4 VSSD VSSA sg13_lv_nmos w=0.5u l=0.13u
C1 X G2 10f
.ends
"""


def test_extracted_core_roles_come_from_nets():
    stage2, switches = load_bench().roles(EXTRACTED)
    assert sorted(switches) == ["xdut.x10.", "xdut.x12.", "xdut.x2.", "xdut.x3."]
    assert sorted(stage2) == ["xdut.x1.", "xdut.x10.", "xdut.x11.", "xdut.x12.", "xdut.x13.", "xdut.x4."]


def test_schematic_core_keeps_its_block_names():
    text = "\n.subckt comparator_core A B\nxsp GP VCM AZ_IN VSSA comparator_switch\n.ends comparator_core\n"
    stage2, switches = load_bench().roles(text)
    assert "xdut.xsp." in switches and "xdut.xszr." in switches and "xdut.xst2r." in stage2


def test_core_without_switches_or_subcircuit_fails():
    bench = load_bench()
    with pytest.raises(MeasureError):
        bench.roles(".subckt other A\n.ends\n")
    with pytest.raises(MeasureError):
        bench.roles(EXTRACTED.replace("AZ_IN", "AZ_OUT"))
