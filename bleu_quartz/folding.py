import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bleu_quartz import model
from bleu_quartz.edges import EdgeError, edges_between, rising_edges, tone_conversions
from bleu_quartz.injection import (InjectionError, corner_inputs, device_noise, print_figures, read_vectors,
                                   resolve_includes, simulate, with_parameters)
from bleu_quartz.waveform import WaveformError, fit_sine, read_wrdata, window

CARRIER = 40e6
HARMONICS = 10  # tones at k x 40 MHz + d_k, k = 1 to 10
SWEEP = 20  # .ac and .noise run to 20 x 40 MHz to show where the limiter's bandwidth ends
START = 4.2e-6  # the regulator settles from the operating point first
STOP = 14.2e-6  # 10 us, so offsets on the 100 kHz grid are orthogonal over the window
GRID = 1.0 / (STOP - START)
CHECK_OFFSET = 100e3
# The fit's drift terms over one window are nearly a sum of the grid's lowest multiples, so
# tones at 100 and 300 kHz came out anywhere from 4 to 39 rad/V. The joint tones start at 500 kHz.
LOWEST = 5

# Blocks whose noise is referred to the injection point, with the bands that fold on top of
# what the model already counts. The core and the regulator are inside the loop at k = 1.
BLOCKS = {
    "limiter": ("xdut.xlimiter", 1),
    "buffer": ("xdut.xbuffer", 1),
    "core": ("xdut.xcore", 2),
    "regulator": ("xdut.xldo", 2),
}


class FoldingError(ValueError):
    pass


# OFFSETS
def joint_offsets(count=HARMONICS, grid=GRID, lowest=LOWEST):
    """Odd multiples of the grid from the lowest up, one per harmonic.

    Any sum or difference of two odd multiples is an even one, so no second-order product of
    two tones lands on a third tone's offset.
    """
    if count < 1 or not grid > 0.0 or lowest < 1 or lowest % 2 != 1:
        raise FoldingError("at least one tone, a positive grid and an odd lowest multiple are needed")
    return {k: (lowest + 2 * (k - 1)) * grid for k in range(1, count + 1)}


def tone_frequencies(offsets, carrier=CARRIER, sideband=1):
    if sideband not in (1, -1):
        raise FoldingError(f"sideband {sideband} is neither 1 nor -1")
    frequencies = {}
    for k, offset in offsets.items():
        if not (k >= 1 and 0.0 < offset < carrier / 2.0):
            raise FoldingError(f"harmonic {k} at offset {offset:.6g} Hz lies outside the first Nyquist band")
        frequencies[k] = k * carrier + sideband * offset
    return frequencies


# NETLIST
def tap_input(netlist, count, cell="xo_limiter"):
    """Copy of the netlist with a chain of sources between the cell's input and its coupling capacitor.

    The first source (vfold0) carries the small-signal stimulus for .ac and .noise, and source
    k carries tone k in the transient. The cell's first port is taken as its input.
    """
    lines = netlist.splitlines()
    opening = [i for i, line in enumerate(lines)
               if len(line.split()) > 2 and line.split()[0].lower() == ".subckt"
               and line.split()[1].lower() == cell.lower()]
    if len(opening) != 1:
        raise FoldingError(f"subcircuit {cell} found {len(opening)} times in the netlist")
    start = opening[0]
    port = lines[start].split()[2].lower()
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise FoldingError(f"subcircuit {cell} has no .ends")

    found = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) > 3 and fields[0].lower().startswith("x") and "cap_cmim" in (f.lower() for f in fields):
            if port in (fields[1].lower(), fields[2].lower()):
                found.append(index)
    if len(found) != 1:
        raise FoldingError(f"{len(found)} cap_cmim capacitors end on {port} in {cell}, one is needed")
    fields = lines[found[0]].split()
    side = 1 if fields[1].lower() == port else 2
    fields[side] = f"fold{count}"
    lines[found[0]] = " ".join(fields)

    # Each source raises the capacitor's terminal above the base
    chain = [f"Vfold0 fold0 {port} dc 0 ac 1"]
    chain += [f"Vfold{k} fold{k} fold{k - 1} dc 0 sin(0 {{tone{k}}} {{frequency{k}}} 0 0 {{phase{k}}})"
              for k in range(1, count + 1)]
    lines[end:end] = chain
    return "\n".join(lines) + "\n"


def schroeder_phases(count=HARMONICS):
    """Start phases in degrees that keep the tones from adding up in step.

    Tones that start in phase meet every 10 us, and the slopes of ten 1 mV tones then come
    near the base's own slope at the crossing, so the edges no longer move in proportion.
    """
    return {k: (-180.0 * k * (k - 1) / count) % 360.0 for k in range(1, count + 1)}


def run_values(motional, tones, count=HARMONICS):
    """Deck parameters for one run: tones maps a harmonic to (frequency, amplitude)."""
    unknown = [k for k in tones if not 1 <= k <= count]
    if unknown:
        raise FoldingError(f"harmonic {unknown[0]} has no tone source")
    phases = schroeder_phases(count)
    values = {"motional": motional}
    for k in range(1, count + 1):
        frequency, amplitude = tones.get(k, (k * CARRIER + GRID, 0.0))
        values[f"tone{k}"] = amplitude
        values[f"frequency{k}"] = frequency
        values[f"phase{k}"] = phases[k]
    return values


# EDGES
def relative_edges(reference, modulated, carrier=CARRIER):
    """Edges of the ideal carrier moved by the difference between two runs' edges.

    What the two runs share (settling, the solver's own timing error, the buffer's delay)
    drops out, and the tone fit sees only what the tones moved.
    """
    reference = np.asarray(reference, dtype=float)
    modulated = np.asarray(modulated, dtype=float)
    if reference.ndim != 1 or reference.size < 16:
        raise FoldingError(f"{reference.size} reference edges, at least 16 are needed")
    if modulated.shape != reference.shape:
        raise FoldingError(f"{modulated.size} edges against {reference.size} in the run without tones")
    count = np.rint((reference - reference[0]) * carrier)
    if np.any(np.diff(count) != 1.0):
        raise FoldingError("an edge of the run without tones is missing or doubled")
    shift = modulated - reference
    if np.max(np.abs(shift)) > 0.25 / carrier:
        raise FoldingError("the two runs' edges do not pair up within a quarter period")
    return reference[0] + count / carrier + shift


def paired(reference, edges, carrier=CARRIER):
    """The edge of another run nearest to each reference edge, so a window's ends cannot split the pairs."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size < 1 or edges.size < 2:
        raise FoldingError("too few edges to pair")
    index = np.clip(np.searchsorted(edges, reference), 1, edges.size - 1)
    before, after = edges[index - 1], edges[index]
    nearest = np.where(np.abs(reference - before) <= np.abs(after - reference), before, after)
    if np.max(np.abs(nearest - reference)) > 0.25 / carrier:
        raise FoldingError("the two runs' edges do not pair up within a quarter period")
    return nearest


def conversions(reference, modulated, tones, carrier=CARRIER):
    """Magnitude of each tone's conversion (rad/V) and its standard error.

    tones maps a harmonic to (offset, amplitude). A tone at k f0 + d, sampled once a period,
    moves the edges at d with a phase set by where in the period the edge falls, so only the
    magnitude is kept.
    """
    edges = relative_edges(reference, modulated, carrier)
    fitted = tone_conversions(edges, carrier, {k: (offset, amplitude) for k, (offset, amplitude) in tones.items()})
    return {k: (abs(value), error) for k, (value, error) in fitted.items()}


def rising(folder):
    columns = read_wrdata(Path(folder) / "folding.data", ("time", "v(clk_out)", "v(xtal)", "v(vdd)"))
    threshold = 0.5 * columns["v(vdd)"][-1]
    return rising_edges(columns["time"], columns["v(clk_out)"], threshold), columns


def base_amplitude(columns, start=START, stop=STOP):
    cycles = math.floor((stop - start) * CARRIER)
    points, (base,) = window(columns["time"], [columns["v(xtal)"]], stop - cycles / CARRIER, stop)
    return fit_sine(points, base, CARRIER).amplitude


# NOISE
def read_sweep(path):
    """Vectors of a multi-point ngspice ASCII raw file, by name, with the frequency as its own array."""
    try:
        names, table = read_vectors(path)
    except InjectionError as error:
        raise FoldingError(str(error)) from None
    if "frequency" not in names:
        raise FoldingError(f"{path} has no frequency vector")
    table = np.array(table)
    return table[:, names.index("frequency")], [dict(zip(names, row)) for row in table]


def harmonic_points(frequencies, carrier=CARRIER, path="sweep"):
    """Harmonic number of each point of a sweep that must run k x carrier, k = 1, 2, ..."""
    frequencies = np.asarray(frequencies, dtype=float)
    harmonics = np.rint(frequencies / carrier)
    if (frequencies.size < 1 or np.any(np.abs(frequencies - harmonics * carrier) > 1e-6 * frequencies)
            or not np.array_equal(harmonics, np.arange(1, frequencies.size + 1))):
        raise FoldingError(f"{path} does not run at 1, 2, 3 ... times {carrier:.6g} Hz")
    return [int(k) for k in harmonics]


def referred_noise(gain_path, noise_path, blocks=BLOCKS):
    """Gain from the injection point to the limiter's output, and each block's noise referred to that point.

    The result maps a harmonic to {"gain": G, "output": total output noise, block: e} in V and V/rtHz.
    """
    gain_frequencies, gains = read_sweep(gain_path)
    noise_frequencies, points = read_sweep(noise_path)
    harmonics = harmonic_points(gain_frequencies, path=gain_path)
    if harmonic_points(noise_frequencies, path=noise_path) != harmonics:
        raise FoldingError(f"{gain_path} and {noise_path} run at different frequencies")

    result = {}
    for k, gain_point, vectors in zip(harmonics, gains, points):
        gain = gain_point.get("inject_to_output")
        base = gain_point.get("inject_to_base")
        if gain is None or base is None or not gain > 0.0:
            raise FoldingError(f"{gain_path} gives no positive inject_to_output and inject_to_base at harmonic {k}")
        if "onoise_spectrum" not in vectors:
            raise FoldingError(f"{noise_path} has no onoise_spectrum")
        total = vectors["onoise_spectrum"]
        row = {"gain": gain, "to_base": base, "output": total}
        named = 0.0
        for name, (prefix, _) in blocks.items():
            try:
                density = device_noise(vectors, prefix)
            except InjectionError as error:
                raise FoldingError(f"{noise_path}: {error}") from None
            row[name] = density / gain
            named += density**2
        # Board resistors and the trim decoder, from the total
        if named > total**2 * (1.0 + 1e-6):
            raise FoldingError(f"the blocks' noise exceeds the total at harmonic {k}")
        row["rest"] = math.sqrt(max(total**2 - named, 0.0)) / gain
        result[k] = row
    return result


# SHARES
def folded_terms(conversions, densities, sidebands=2):
    """Each band's share of L(f), K_k^2 e_k^2 sidebands / 2, as a power ratio.

    Noise of density e on both sides of k f0 folds onto the offset, and each side converts at
    K_k, so both sidebands count. At k = 1, K = 1/A and the term is e^2 / A^2, as in the model.
    """
    if sidebands not in (1, 2):
        raise FoldingError(f"{sidebands} sidebands, 1 or 2 are possible")
    missing = sorted(set(conversions) ^ set(densities))
    if missing:
        raise FoldingError(f"harmonic {missing[0]} has a conversion or a density but not both")
    if not conversions:
        raise FoldingError("no band to sum")
    terms = {}
    for k in sorted(conversions):
        value, density = conversions[k], densities[k]
        if not (math.isfinite(value) and math.isfinite(density) and value >= 0.0 and density >= 0.0):
            raise FoldingError(f"harmonic {k} has a negative or non-finite conversion or density")
        terms[k] = value**2 * density**2 * sidebands / 2.0
    return terms


def to_dbc(power):
    if not power > 0.0:
        raise FoldingError("a share of zero power has no dBc/Hz value")
    return 10.0 * math.log10(power)


def tail_terms(conversions, noise, last=None):
    """Bands above the last tone, at the last tone's conversion per volt of output.

    The slicer sees the limiter's output, so K_k / G_k is taken as flat above the last tone
    and each band's term follows the output noise density.
    """
    last = max(conversions) if last is None else last
    if last not in conversions or last not in noise:
        raise FoldingError(f"harmonic {last} has no conversion or no noise point")
    per_output = conversions[last] / noise[last]["gain"]
    return {k: (per_output * noise[k]["limiter"] * noise[k]["gain"]) ** 2
            for k in sorted(noise) if k > last}


# RUNS
def measure(header, netlist, deck, root, folder, motional, tone, check, lower, jobs, check_tone=1e-3):
    body = resolve_includes(deck, root, netlist)
    tapped = tap_input(netlist, HARMONICS)
    offsets = joint_offsets()
    runs = {"reference": {},
            "joint": {k: (frequency, tone) for k, frequency in tone_frequencies(offsets).items()}}
    if lower:
        runs["lower"] = {k: (frequency, tone) for k, frequency in tone_frequencies(offsets, sideband=-1).items()}
    for k in check:
        runs[f"single_k{k}"] = {k: (k * CARRIER + CHECK_OFFSET, check_tone)}

    def run(name):
        text = header + "\n" + tapped + with_parameters(body, run_values(motional, runs[name]))
        return simulate(Path(folder) / name, "run.sp", text)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = dict(zip(runs, pool.map(run, runs)))

    everything, columns = rising(folders["reference"])
    reference = edges_between(everything, START, STOP)
    amplitude = base_amplitude(columns)
    noise = referred_noise(folders["reference"] / "folding_gain.raw", folders["reference"] / "folding_noise.raw")
    if HARMONICS not in noise:
        raise FoldingError(f"the noise sweep stops below harmonic {HARMONICS}")

    def fitted(name, tones):
        modulated, _ = rising(folders[name])
        return conversions(reference, paired(reference, modulated), tones)

    joint = fitted("joint", {k: (offsets[k], tone) for k in offsets})
    figures = {"base_mv": amplitude * 1e3, "k1_times_base": joint[1][0] * amplitude}
    for k, (value, error) in joint.items():
        figures[f"k{k}_rad_per_v"] = value
        figures[f"k{k}_error_rad_per_v"] = error
        figures[f"k{k}_offset_khz"] = offsets[k] * 1e-3
    if lower:
        for k, (value, error) in fitted("lower", {k: (offsets[k], tone) for k in offsets}).items():
            figures[f"k{k}_lower_rad_per_v"] = value
            figures[f"k{k}_lower_error_rad_per_v"] = error
    for k in check:
        value, error = fitted(f"single_k{k}", {k: (CHECK_OFFSET, check_tone)})[k]
        figures[f"k{k}_single_rad_per_v"] = value
        figures[f"k{k}_single_error_rad_per_v"] = error
        figures[f"k{k}_single_change_pct"] = 100.0 * (value / joint[k][0] - 1.0)

    for k, row in sorted(noise.items()):
        figures[f"k{k}_gain"] = row["gain"]
        figures[f"k{k}_to_base"] = row["to_base"]
        figures[f"k{k}_output_nv"] = row["output"] * 1e9
        for name in (*BLOCKS, "rest"):
            figures[f"k{k}_{name}_nv"] = row[name] * 1e9
        if k <= HARMONICS:
            figures[f"k{k}_rad_per_v_per_gain"] = joint[k][0] / row["gain"]

    values = {k: value for k, (value, _) in joint.items()}
    for name, (_, first) in BLOCKS.items():
        bands = {k: noise[k][name] for k in values if k >= first}
        terms = folded_terms({k: values[k] for k in bands}, bands)
        figures[f"{name}_folded_dbc"] = to_dbc(sum(terms.values()))
        if name == "limiter":
            for k, term in terms.items():
                figures[f"k{k}_limiter_dbc"] = to_dbc(term)
            figures["limiter_carrier_dbc"] = to_dbc(terms[1])
            figures["limiter_folded_ratio"] = sum(terms.values()) / terms[1]
            figures["limiter_folded_gain_db"] = 10.0 * math.log10(figures["limiter_folded_ratio"])
            figures["limiter_folded_one_sideband_dbc"] = to_dbc(sum(folded_terms(
                {k: values[k] for k in bands}, bands, sidebands=1).values()))
            tail = tail_terms(values, noise)
            figures["limiter_tail_pct"] = 100.0 * sum(tail.values()) / sum(terms.values())
            figures["limiter_folded_to_sweep_dbc"] = to_dbc(sum(terms.values()) + sum(tail.values()))
    figures["harmonics_folded_dbc"] = float(model.power_sum_dbc(*(figures[f"{name}_folded_dbc"] for name in BLOCKS)))

    # The model counts every block at k = 1, in the loop or near the carrier, and nothing above
    above = [sum(folded_terms({k: values[k]}, {k: noise[k][name]})[k] for k in values if k >= 2)
             for name in (*BLOCKS, "rest")]
    figures["uncounted_dbc"] = to_dbc(sum(above))
    return figures


def harmonics_list(text):
    try:
        values = [int(field) for field in text.split(",") if field.strip()]
    except ValueError:
        raise FoldingError(f"harmonics must be whole numbers: {text}") from None
    bad = [k for k in values if not 1 <= k <= HARMONICS]
    if bad or len(set(values)) != len(values):
        raise FoldingError(f"check harmonics must be distinct and from 1 to {HARMONICS}: {text}")
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bleu_quartz.folding")
    parser.add_argument("deck")
    # Edges move 4 to 14 mrad per mV. Far below 1 mV the solver's own timing error of some
    # picoseconds per edge sets the fit's error; at 1 mV each the ten tones' second-order
    # products reach a tenth of the tones.
    parser.add_argument("--tone", type=float, default=0.3e-3, help="amplitude of each tone, V peak")
    parser.add_argument("--check", default="3,10", help="harmonics run alone at 100 kHz, with commas")
    # The edges of two runs wander apart by a picosecond or two over some microseconds, which
    # moves a 0.3 mV tone's fit at 100 kHz by up to 20 %. A tone alone stays in proportion at 1 mV.
    parser.add_argument("--check-tone", type=float, default=1e-3, help="amplitude of the tones run alone, V peak")
    parser.add_argument("--lower", action="store_true", help="also fit tones at k x 40 MHz - d_k")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    try:
        if not (options.tone > 0.0 and options.check_tone > 0.0):
            raise FoldingError("the tone amplitudes must be positive")
        check = harmonics_list(options.check)
        corner = corner_inputs()
        header = Path(corner["SIGNOFF_HEADER"]).read_text()
        netlist = Path(corner["SIGNOFF_NETLIST"]).read_text()
        deck = Path(options.deck).read_text()
        figures = measure(header, netlist, deck, Path.cwd(), corner["SIGNOFF_DIR"],
                          float(corner["SIGNOFF_MOTIONAL"]), options.tone, check, options.lower, options.jobs,
                          options.check_tone)
    except (FoldingError, InjectionError, EdgeError, WaveformError, OSError, ValueError) as error:
        print(f"folding: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
