import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bleu_quartz import model
from bleu_quartz.edges import EdgeError, conversion_fit, edges_between, rising_edges
from bleu_quartz.waveform import WaveformError, fit_sine, read_wrdata, window

CARRIER = 40e6
TONE_FREQUENCY = 100e3
START = 0.5e-6  # the window is one tone period, ending with the run
STOP = 10.5e-6

# Resistor under test, the gate that it biases, and the noise run that holds its density
SOURCES = {
    "xrin": ("gate1", "noise_first.raw"),
    "xr2p": ("gate2p", "noise_second.raw"),
    "xr2n": ("gate2n", "noise_second.raw"),
}
PAIRS = {"first_pair": ("xm1p", "xm1n"), "second_pair": ("xm2p", "xm2n")}


class InjectionError(ValueError):
    pass


# NETLIST
def tap(netlist, cell, resistor, node):
    """Copy of the netlist with a tone source between the resistor and the node it biases."""
    lines = netlist.splitlines()
    opening = [i for i, line in enumerate(lines)
               if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()]
    if len(opening) != 1:
        raise InjectionError(f"subcircuit {cell} found {len(opening)} times in the netlist")
    start = opening[0]
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1] == [".ends"]
                or lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise InjectionError(f"subcircuit {cell} has no .ends")

    found = [i for i in range(start + 1, end) if lines[i].split()[:1] and lines[i].split()[0].lower() == resistor.lower()]
    if len(found) != 1:
        raise InjectionError(f"{resistor} found {len(found)} times in {cell}")
    fields = lines[found[0]].split()
    terminals = [field.lower() for field in fields[1:3]]
    if len(fields) < 4 or node.lower() not in terminals:
        raise InjectionError(f"{resistor} does not end on {node}")

    inner = f"{node}_tone"
    fields[1 + terminals.index(node.lower())] = inner
    lines[found[0]] = " ".join(fields)
    # Positive tone raises the gate
    lines.insert(end, f"Vtone {node} {inner} dc 0 sin(0 {{tone}} {{tone_frequency}})")
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}


def resolve_includes(deck, root, netlist=""):
    """Deck text without its title line, with each .include inlined from the project root.

    A file whose subcircuits the netlist already defines is left out, as signoff does with a
    deck's own copies of the cells.
    """
    given = subcircuits(netlist)
    lines = deck.splitlines()[1:]
    resolved = []
    for line in lines:
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".include":
            path = Path(fields[1].strip("'\""))
            if not path.is_absolute():
                path = Path(root) / path
            if not path.is_file():
                raise InjectionError(f"included file {path} is missing")
            text = path.read_text()
            cells = subcircuits(text)
            if cells and cells <= given:
                continue
            resolved.append(text)
        else:
            resolved.append(line)
    return "\n".join(resolved) + "\n"


def with_parameters(body, values):
    for name, value in values.items():
        body, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name}={value:.6g}", body, flags=re.M | re.I)
        if count != 1:
            raise InjectionError(f"the deck sets .param {name} {count} times, once is needed")
    return body


# NOISE
def read_vectors(path):
    """Names and a points-by-vectors table of the real parts in an ngspice ASCII raw file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InjectionError(f"cannot read {path}: {error.strerror}") from None

    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        points = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Points:"))
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise InjectionError(f"{path} is not a complete ngspice ASCII raw file") from None
    if points < 1 or len(values) != points * (count + 1):
        raise InjectionError(f"{path} holds {points} points and {len(values) - points} of {points * count} values")
    try:
        # Each point starts with its index, then one field per vector
        table = [[float(value.split(",")[0]) for value in values[row * (count + 1) + 1:(row + 1) * (count + 1)]]
                 for row in range(points)]
    except (StopIteration, ValueError, IndexError):
        raise InjectionError(f"{path} is not a complete ngspice ASCII raw file") from None
    if not all(math.isfinite(number) for row in table for number in row):
        raise InjectionError(f"{path} holds a non-finite value")
    return names, table


def read_point(path):
    """Vectors of a one-point ngspice ASCII raw file, by name."""
    names, table = read_vectors(path)
    if len(table) != 1:
        raise InjectionError(f"{path} holds {len(table)} points, one is needed")
    return dict(zip(names, table[0]))


def device_noise(vectors, prefix):
    """Root-sum-square of the device densities under an instance path (no sub-terms twice)."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    total = 0.0
    found = False
    for name in names:
        if f".{prefix}." not in name + ".":
            continue
        if any(other != name and name.startswith(other + "_") for other in names):
            continue
        total += vectors[name] ** 2
        found = True
    if not found:
        raise InjectionError(f"no noise density found under {prefix}")
    return math.sqrt(total)


def share_dbc(conversion_rad_per_v, density):
    """L(f) of a source of density e (V/rtHz) turned into phase at K (rad/V)."""
    return float(model.threshold_dbc(conversion_rad_per_v, density))


def carrier_share_dbc(density, amplitude):
    """L(f) of white noise e (V/rtHz, input-referred) near a carrier of peak amplitude A.

    Half of the noise power beside the carrier is phase noise, and both sidebands of the
    offset carry it, so L = e^2 / A^2.
    """
    return float(model.additive_dbc(density, amplitude))


def power_sum_dbc(shares):
    return float(model.power_sum_dbc(*shares))


# RUNS
def simulate(folder, name, text):
    deck = Path(folder) / name
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|simulation interrupted", text):
        raise InjectionError(f"ngspice failed on {deck}, see {log}")
    return deck.parent


def rising(folder):
    columns = read_wrdata(Path(folder) / "edges.data", ("time", "v(clk_out)", "v(xtal)", "v(vdd)"))
    threshold = 0.5 * columns["v(vdd)"][-1]
    edges = rising_edges(columns["time"], columns["v(clk_out)"], threshold)
    return edges_between(edges, START, STOP), columns


def base_amplitude(columns):
    period = 1.0 / CARRIER
    cycles = math.floor((STOP - START) / period)
    points, (base,) = window(columns["time"], [columns["v(xtal)"]], STOP - cycles * period, STOP)
    return fit_sine(points, base, CARRIER).amplitude


def measure(header, netlist, deck, root, folder, motional, tone, sources, jobs):
    body = resolve_includes(deck, root, netlist)
    runs = {"reference": (netlist, 0.0)}
    for source in sources:
        node = SOURCES[source][0]
        runs[source] = (tap(netlist, "xo_limiter", source, node), tone)

    def run(name):
        cells, amplitude = runs[name]
        text = header + "\n" + cells + with_parameters(body, {"motional": motional, "tone": amplitude,
                                                                "tone_frequency": TONE_FREQUENCY})
        return simulate(Path(folder) / name, "run.sp", text)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = dict(zip(runs, pool.map(run, runs)))

    reference, columns = rising(folders["reference"])
    amplitude = base_amplitude(columns)
    gain = read_point(folders["reference"] / "gain.raw")["base_to_output"]
    carrier = read_point(folders["reference"] / "noise_carrier.raw")
    pairs = device_noise(carrier, "xdut.xlimiter") / gain

    figures = {"base_mv": amplitude * 1e3, "pairs_nv": pairs * 1e9,
               "pairs_dbc": carrier_share_dbc(pairs, amplitude)}
    shares = [figures["pairs_dbc"]]
    for source in sources:
        modulated, _ = rising(folders[source])
        value, error = conversion_fit(reference, modulated, tone, TONE_FREQUENCY)
        density = device_noise(read_point(folders["reference"] / SOURCES[source][1]), f"xdut.xlimiter.{source}")
        figures[f"{source}_rad_per_v"] = value.real
        figures[f"{source}_quadrature_rad_per_v"] = value.imag
        figures[f"{source}_error_rad_per_v"] = error
        figures[f"{source}_nv"] = density * 1e9
        figures[f"{source}_dbc"] = share_dbc(abs(value), density)
        shares.append(figures[f"{source}_dbc"])

    # The pairs' own noise at the offset is a differential offset at their gates, so it takes
    # the conversion measured through the resistor on the same gate.
    offset_gain = read_point(folders["reference"] / "gain_offset.raw")
    for pair, source, noise, gain_name in (("first_pair", "xrin", "noise_first_pair.raw", "first_gain"),
                                           ("second_pair", "xr2p", "noise_second_pair.raw", "second_gain")):
        if source not in sources:
            continue
        vectors = read_point(folders["reference"] / noise)
        devices = PAIRS[pair]
        density = math.hypot(*(device_noise(vectors, f"xdut.xlimiter.{device}") for device in devices))
        density /= offset_gain[gain_name]
        figures[f"{pair}_offset_nv"] = density * 1e9
        figures[f"{pair}_offset_dbc"] = share_dbc(math.hypot(figures[f"{source}_rad_per_v"],
                                                             figures[f"{source}_quadrature_rad_per_v"]), density)
        shares.append(figures[f"{pair}_offset_dbc"])
    figures["limiter_dbc"] = power_sum_dbc(shares)
    return figures


# SIGNOFF CORNER
CORNER_INPUTS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_MOTIONAL")


def corner_inputs(extra=()):
    """The corner's environment as signoff gives it to a command bench, every name required."""
    names = CORNER_INPUTS + tuple(extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise InjectionError(f"{', '.join(missing)} not set; run through signoff at a corner with a motional current")
    return {name: os.environ[name] for name in names}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bleu_quartz.injection")
    parser.add_argument("deck")
    # Edge times carry about 7 ps rms of integration noise, which a 1 mV tone (3 ps of
    # modulation on the second pair) cannot beat over one tone period.
    parser.add_argument("--tone", type=float, default=10e-3, help="tone amplitude, V peak")
    parser.add_argument("--sources", default="xrin,xr2p,xr2n", help="resistors to inject, with commas")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    sources = [source.strip().lower() for source in options.sources.split(",") if source.strip()]
    unknown = [source for source in sources if source not in SOURCES]
    try:
        if unknown:
            raise InjectionError(f"no injection point for {', '.join(unknown)}")
        corner = corner_inputs()
        header = Path(corner["SIGNOFF_HEADER"]).read_text()
        netlist = Path(corner["SIGNOFF_NETLIST"]).read_text()
        deck = Path(options.deck).read_text()
        motional = float(corner["SIGNOFF_MOTIONAL"])
        figures = measure(header, netlist, deck, Path.cwd(), corner["SIGNOFF_DIR"], motional,
                          options.tone, sources, options.jobs)
    except (InjectionError, EdgeError, WaveformError, OSError) as error:
        print(f"injection: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
