"""Input-referred noise of the auto-zeroed comparator."""

import argparse
import math

from .common import MeasureError, run


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, as (name, values) pairs in file order.

    Names repeat in ngspice's noise plots (one flicker source appears twice), so a dict would drop one.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    # header
    header = {}
    index = 0
    while index < len(lines) and ":" in lines[index] and not lines[index].startswith(("Variables:", "Values:")):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ngspice raw file") from None
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, a noise plot is real")
    if index >= len(lines) or lines[index].strip() != "Variables:":
        raise MeasureError(f"{path}: no variable list")

    # variable names, tab separated because some contain spaces
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line: {line.strip()[:60]}")
        names.append(fields[2])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise MeasureError(f"{path}: {len(names)} variables of {count}, or no values")

    # values, one point after another
    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} numbers, {points * (count + 1)} expected")
    columns = [[] for _ in names]
    try:
        for point in range(points):
            base = point * (count + 1)
            if int(words[base]) != point:
                raise MeasureError(f"{path}: point {point} is numbered {words[base]}")
            for column in range(count):
                columns[column].append(float(words[base + 1 + column]))
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    for name, values in zip(names, columns):
        if any(not math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: {name} is not finite")
    return list(zip(names, columns))


def window(frequency, hold):
    """Share of the double-sampling window |1 - exp(-j 2 pi f T)|^2 that one sample carries.

    The noise stored at the stage 2 release and the noise at the decision each take half the window,
    so white noise counts once in each and flicker noise far below 1/T cancels in both.
    """
    return 2 * math.sin(math.pi * frequency * hold) ** 2


def band_power(frequencies, densities, hold=None):
    """Integral of the squared density, weighted by the window when a hold time is given.

    The power density is taken as linear in frequency between points and the window is integrated
    exactly over each interval, so a sweep of a few points a decade stays right far above 1/hold.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("a spectrum needs two or more points and one density for each frequency")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies do not rise")
    if frequencies[0] < 0 or any(density < 0 for density in densities):
        raise MeasureError("negative frequency or density")

    omega = 2 * math.pi * hold if hold else 0.0
    total = 0.0
    for a, b, da, db in zip(frequencies, frequencies[1:], densities, densities[1:]):
        pa, pb = da * da, db * db
        plain = 0.5 * (pa + pb) * (b - a)
        if not omega:
            total += plain
            continue

        # integral of p(f) cos(omega f) for p linear on [a, b], by parts
        slope = (pb - pa) / (b - a)
        cosine = (pb * math.sin(omega * b) - pa * math.sin(omega * a)) / omega
        cosine += slope * (math.cos(omega * b) - math.cos(omega * a)) / omega**2
        total += plain - cosine
    return total


def gain_at(frequencies, output, referred, frequency):
    """Gain from the input source, as ngspice's output density over its input-referred density."""
    index = min(range(len(frequencies)), key=lambda k: abs(math.log(frequencies[k] / frequency)))
    if abs(math.log(frequencies[index] / frequency)) > 0.2:
        raise MeasureError(f"no point near {frequency:g} Hz")
    if referred[index] <= 0:
        raise MeasureError(f"no input-referred density at {frequency:g} Hz")
    return output[index] / referred[index]


def device_of(name):
    """Instance path of a noise source: onoise_n.xdut.xpre.xm1.nsg13_hv_pmos gives xdut.xpre.xm1."""
    path = name[len("onoise_"):]
    if "." not in path:
        return path
    head, _, rest = path.partition(".")
    if len(head) == 1:
        path = rest
    return path.rpartition(".")[0] or path


def sources(vectors):
    """Noise sources by instance path, each a list of density vectors.

    A device's own total is left out because the kit's compiled models report it wrong; a vector is a
    total when another vector's name extends it.
    """
    names = [name for name, _ in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    grouped = {}
    for name, values in vectors:
        if name in names and name not in totals:
            grouped.setdefault(device_of(name), []).append(values)
    if not grouped:
        raise MeasureError("no per-device noise sources; the noise analysis needs pts_per_summary")
    return grouped


class Spectrum:
    """One .noise run: total output density, input-referred density and each source."""

    def __init__(self, path, gain_frequency):
        vectors = read_raw(path)
        found = {}
        for name, values in vectors:
            found.setdefault(name, values)
        for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            if needed not in found:
                raise MeasureError(f"{path}: no {needed}")
        self.path = path
        self.frequencies = found["frequency"]
        self.output = found["onoise_spectrum"]
        self.gain = gain_at(self.frequencies, self.output, found["inoise_spectrum"], gain_frequency)
        self.sources = sources(vectors)

    def referred(self, hold, densities=None):
        """Input-referred rms of the total, or of a list of densities, through the window."""
        if densities is None:
            densities = [self.output]
        power = sum(band_power(self.frequencies, values, hold) for values in densities)
        return math.sqrt(power) / self.gain

    def ranked(self, hold):
        """Sources with their input-referred rms, largest first."""
        table = [(self.referred(hold, values), device) for device, values in self.sources.items()]
        return sorted(table, reverse=True)

    def check_sum(self, hold):
        """The sources must add up to the total, or the breakdown misreads the file."""
        total = self.referred(hold)
        parts = math.sqrt(sum(value**2 for value, _ in self.ranked(hold)))
        if not total > 0 or abs(parts / total - 1) > 0.05:
            raise MeasureError(f"{self.path}: sources add to {parts:.3e}, total is {total:.3e}")


def matches(device, fragment):
    """A fragment that ends with a dot must end a path segment, so xdut.x1. finds xdut.x1 and not xdut.x16."""
    return fragment in device + "."


def part(spectrum, hold, prefixes):
    """Input-referred rms of the sources whose path contains one of the prefixes."""
    chosen = []
    for device, densities in spectrum.sources.items():
        if any(matches(device, prefix) for prefix in prefixes):
            chosen += densities
    return spectrum.referred(hold, chosen) if chosen else 0.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the input-referred noise of the auto-zeroed comparator.")
    parser.add_argument("--stored", required=True, help="raw file of the auto-zero configuration")
    parser.add_argument("--compare", required=True, help="raw file of the comparison configuration")
    parser.add_argument("--hold", type=float, required=True, help="seconds from the stage 2 release to the decision")
    parser.add_argument("--gain-at", type=float, default=10e3, help="frequency of the gain reference, Hz")
    parser.add_argument("--stage2", action="append", default=[], help="path fragment of a stage 2 loop device")
    parser.add_argument("--expect", action="append", default=[], help="path fragment that must make noise")
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args(argv)
    if not args.hold > 0:
        raise MeasureError("the hold time must be positive")

    terms = {}
    for label, path in (("stored", args.stored), ("comparison", args.compare)):
        spectrum = Spectrum(path, args.gain_at)
        spectrum.check_sum(args.hold)
        print(f"# {label}: {path}, gain {spectrum.gain:.2f} at {args.gain_at:g} Hz")

        # every expected source must be present and make some noise
        for fragment in args.expect:
            matched = [values for device, values in spectrum.sources.items() if matches(device, fragment)]
            if not any(value > 0 for values in matched for density in values for value in density):
                raise MeasureError(f"{path}: no noise from {fragment}")
            print(f"#   {fragment}: {len(matched)} sources in the breakdown")

        # largest sources
        for value, device in spectrum.ranked(args.hold)[:args.top]:
            print(f"#   {device:32s} {value * 1e6:8.2f} uV")
        terms[label] = spectrum.referred(args.hold)
        if label == "stored" and args.stage2:
            stage2 = part(spectrum, args.hold, args.stage2)
            preamp = math.sqrt(max(terms[label] ** 2 - stage2**2, 0.0))
            print(f"# stored, preamp and bias {preamp * 1e6:.2f} uV, stage 2 loop {stage2 * 1e6:.2f} uV")

    for label, value in terms.items():
        print(f"# {label} term {value * 1e6:.2f} uV rms input-referred")
    total = math.hypot(terms["stored"], terms["comparison"])
    print("# estimate from .noise, weighted by the double-sampling window")
    print(f"noise_uv = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    run(main)
