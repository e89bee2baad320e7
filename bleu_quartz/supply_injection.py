import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bleu_quartz.edges import EdgeError, rising_edges, tone_conversions
from bleu_quartz.injection import (InjectionError, corner_inputs, device_noise, power_sum_dbc, print_figures,
                                   read_point, resolve_includes, share_dbc, simulate, tap, with_parameters)
from bleu_quartz.waveform import WaveformError, fit_sine, read_wrdata, window

CARRIER = 40e6
START = 0.5e-6  # one period of the slowest tone, ending with the run
STOP = 10.5e-6

# Tones on the bench's supply and reference (deck parameter and frequency)
VDD_TONES = {"vdd_slow": 100e3, "vdd_fast": 1e6}
REFERENCE_TONES = {"reference": 100e3}

# Buffer feedback resistor, the node of its tone source, and the tone's frequency. The tones
# share a run with the reference's tone, so they take other multiples of 100 kHz.
BUFFER_SOURCES = {
    "xrfp": ("sensep", 200e3),
    "xrfn": ("sensen", 300e3),
}
FREQUENCIES = {**VDD_TONES, **REFERENCE_TONES, **{resistor: frequency for resistor, (_, frequency) in BUFFER_SOURCES.items()}}

# Path budgets and the spur aimed at
SHARES_DBC = (-145.0, -151.0)
SPUR_DBC = -60.0


class SupplyError(ValueError):
    pass


# NETLIST
def tap_buffer(netlist, sources=BUFFER_SOURCES):
    """Netlist with a named tone source beside each buffer feedback resistor."""
    for resistor, (node, _) in sources.items():
        tapped = tap(netlist, "xo_buffer", resistor, node)
        generic = f"Vtone {node} {node}_tone dc 0 sin(0 {{tone}} {{tone_frequency}})"
        named = f"Vtone_{resistor} {node} {node}_tone dc 0 ac 1 sin(0 {{tone_{resistor}}} {{frequency_{resistor}}})"
        if tapped.count(generic) != 1:
            raise SupplyError(f"tone source beside {resistor} not found once in the tapped netlist")
        netlist = tapped.replace(generic, named)
    return netlist


# EDGES
def falling_edges(time, signal, threshold):
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold)


def paired_shift(reference, modulated, carrier):
    """Each reference edge's shift in the modulated run, laid on the ideal carrier grid.

    The modulated run's nearest edge pairs with each reference edge, so an edge that one run
    puts just inside the window and the other just outside costs nothing.
    """
    reference = np.asarray(reference, dtype=float)
    modulated = np.asarray(modulated, dtype=float)
    if reference.size < 16 or modulated.size < 16:
        raise SupplyError(f"{reference.size} reference and {modulated.size} modulated edges, at least 16 are needed")
    period = 1.0 / carrier
    nearest = np.clip(np.searchsorted(modulated, reference), 1, modulated.size - 1)
    before = modulated[nearest - 1]
    after = modulated[nearest]
    paired = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    shift = paired - reference
    if np.max(np.abs(shift)) > period / 4.0:
        raise SupplyError("the two runs' edges do not pair up within a quarter period")
    count = np.rint((reference - reference[0]) / period)
    return reference[0] + count * period + shift


def conversions(reference, modulated, tones, carrier=CARRIER):
    """Conversion (rad/V, complex) and standard error of each tone, fitted jointly against a quiet run.

    tones maps a name to (frequency, amplitude) of a tone A sin(2 pi f t).
    """
    return tone_conversions(paired_shift(reference, modulated, carrier), carrier, tones)


def ps_per_mv(conversion, carrier=CARRIER):
    """Edge displacement per mV of tone, from a conversion in rad/V."""
    return abs(conversion) / (2.0 * math.pi * carrier) * 1e9


# LIMITS
def worst(conversions_by_edge):
    """Largest magnitude among the conversions given, with its key."""
    if not conversions_by_edge:
        raise SupplyError("no conversion to pick the worst from")
    key = max(conversions_by_edge, key=lambda name: abs(conversions_by_edge[name]))
    return key, conversions_by_edge[key]


def density_for_share(conversion, share_dbc_value):
    """Largest density (V/rtHz) whose share K^2 e^2 / 2 stays at share_dbc_value."""
    if not abs(conversion) > 0.0:
        raise SupplyError("a zero conversion allows any density")
    return math.sqrt(2.0 * 10.0 ** (share_dbc_value / 10.0)) / abs(conversion)


def ripple_for_spur(conversion, spur_dbc):
    """Peak ripple (V) whose phase modulation K A puts a spur of spur_dbc on each side.

    A small phase modulation of peak beta gives sidebands of beta / 2 against the carrier.
    """
    if not abs(conversion) > 0.0:
        raise SupplyError("a zero conversion allows any ripple")
    return 2.0 * 10.0 ** (spur_dbc / 20.0) / abs(conversion)


def spur_dbc(conversion, amplitude):
    return 20.0 * math.log10(abs(conversion) * amplitude / 2.0)


# NOISE
def series_density(vectors, resistor, cell="xdut.xbuffer"):
    """Resistor's density as a series source, from a noise run referred to its own tone source."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if not vectors.get(name, 0.0) > 0.0:
            raise SupplyError(f"the noise run of {resistor} holds no positive {name}")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    return device_noise(vectors, f"{cell}.{resistor}") / gain


# RUNS
def read_edges(folder, threshold):
    """Every rising and falling edge of clk_out in a run, with the run's columns."""
    columns = read_wrdata(Path(folder) / "edges.data", ("time", "v(clk_out)", "v(vdd)", "v(vref)"))
    edges = {edge: finder(columns["time"], columns["v(clk_out)"], threshold)
             for edge, finder in (("rising", rising_edges), ("falling", falling_edges))}
    return edges, columns


def applied_amplitude(columns, name, frequency):
    points, (signal,) = window(columns["time"], [columns[name]], START, STOP)
    return fit_sine(points, signal, frequency).amplitude


def run_parameters(motional, amplitudes):
    values = {"motional": motional}
    for name, frequency in {**VDD_TONES, **REFERENCE_TONES}.items():
        values[name] = amplitudes.get(name, 0.0)
        values[f"{name}_frequency"] = frequency
    for resistor, (_, frequency) in BUFFER_SOURCES.items():
        values[f"tone_{resistor}"] = amplitudes.get(resistor, 0.0)
        values[f"frequency_{resistor}"] = frequency
    return values


def plan(vdd_tone, reference_tone, buffer_tone):
    """Tone amplitudes of each run, the quiet run carrying none."""
    return {
        "quiet": {},
        "vdd": {name: vdd_tone for name in VDD_TONES},
        "bias": {**{name: reference_tone for name in REFERENCE_TONES},
                 **{resistor: buffer_tone for resistor in BUFFER_SOURCES}},
    }


def check_applied(columns, amplitudes, tolerance=0.02):
    """Tone on VDD as fitted at the pin, which an ideal source must match."""
    for name, frequency in VDD_TONES.items():
        if name not in amplitudes:
            continue
        found = applied_amplitude(columns, "v(vdd)", frequency)
        if abs(found - amplitudes[name]) > tolerance * amplitudes[name]:
            raise SupplyError(f"VDD carries {found * 1e3:.4g} mV at {frequency:.6g} Hz, "
                              f"{amplitudes[name] * 1e3:.4g} mV was set")


def fit_runs(edges, runs):
    """Conversion and error of every tone on both edges, each run's tones fitted jointly."""
    if runs.get("quiet") != {}:
        raise SupplyError("a quiet run without tones is needed")
    # The quiet run's edges set the window, and each pairs with its nearest edge of the other run
    quiet = {edge: found[(found >= START) & (found <= STOP)] for edge, found in edges["quiet"].items()}
    fitted = {}
    for run, amplitudes in runs.items():
        if run == "quiet":
            continue
        unknown = [name for name in amplitudes if name not in FREQUENCIES]
        if unknown or not amplitudes:
            raise SupplyError(f"run {run} carries no tone or an unknown one ({', '.join(unknown)})")
        if len({FREQUENCIES[name] for name in amplitudes}) != len(amplitudes):
            raise SupplyError(f"two tones of run {run} share a frequency")
        tones = {name: (FREQUENCIES[name], amplitude) for name, amplitude in amplitudes.items()}
        for edge in ("rising", "falling"):
            for name, result in conversions(quiet[edge], edges[run][edge], tones).items():
                if (name, edge) in fitted:
                    raise SupplyError(f"tone {name} is set in two runs")
                fitted[(name, edge)] = result
    missing = [name for name in FREQUENCIES if (name, "rising") not in fitted]
    if missing:
        raise SupplyError(f"no run carries {', '.join(missing)}")
    return fitted


def analyse(folders, runs, threshold):
    """Figures from the finished runs' folders."""
    edges = {}
    columns = {}
    for name, folder in folders.items():
        edges[name], columns[name] = read_edges(folder, threshold)
        check_applied(columns[name], runs[name])
    fitted = fit_runs(edges, runs)
    figures = {}

    def record(prefix, value, error):
        figures[f"{prefix}_rad_per_v"] = value.real
        figures[f"{prefix}_quadrature_rad_per_v"] = value.imag
        figures[f"{prefix}_error_rad_per_v"] = error

    # VDD
    for name in VDD_TONES:
        for edge in ("rising", "falling"):
            value, error = fitted[(name, edge)]
            record(f"{name}_{edge}", value, error)
            figures[f"{name}_{edge}_ps_per_mv"] = ps_per_mv(value)
        edge, value = worst({edge: fitted[(name, edge)][0] for edge in ("rising", "falling")})
        figures[f"{name}_worst_edge_is_rising"] = 1.0 if edge == "rising" else 0.0
        figures[f"{name}_spur_ripple_mv"] = ripple_for_spur(value, SPUR_DBC) * 1e3
    _, slow = worst({edge: fitted[("vdd_slow", edge)][0] for edge in ("rising", "falling")})
    for share in SHARES_DBC:
        figures[f"vdd_density_{-share:.0f}_nv"] = density_for_share(slow, share) * 1e9

    # REFERENCE
    value, error = fitted[("reference", "rising")]
    record("reference", value, error)
    run = next(name for name, amplitudes in runs.items() if "reference" in amplitudes)
    pin = applied_amplitude(columns[run], "v(vref)", REFERENCE_TONES["reference"])
    if not pin > 0.1 * runs[run]["reference"]:
        raise SupplyError(f"the reference pin carries {pin * 1e3:.3g} mV of the tone set")
    figures["reference_pin_mv"] = pin * 1e3
    for share in SHARES_DBC:
        figures[f"reference_density_{-share:.0f}_nv"] = density_for_share(value, share) * 1e9

    # BUFFER BIAS
    shares = []
    for resistor in BUFFER_SOURCES:
        value, error = fitted[(resistor, "rising")]
        density = series_density(read_point(Path(folders["quiet"]) / f"noise_{resistor}.raw"), resistor)
        record(resistor, value, error)
        figures[f"{resistor}_nv"] = density * 1e9
        figures[f"{resistor}_dbc"] = share_dbc(abs(value), density)
        shares.append(figures[f"{resistor}_dbc"])
    figures["buffer_bias_dbc"] = power_sum_dbc(shares)
    return figures


def measure(header, netlist, deck, root, folder, motional, threshold, runs, jobs):
    body = resolve_includes(deck, root, netlist)
    cells = tap_buffer(netlist)

    def run(name):
        text = header + "\n" + cells + with_parameters(body, run_parameters(motional, runs[name]))
        return simulate(Path(folder) / name, "run.sp", text)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = dict(zip(runs, pool.map(run, runs)))
    return analyse(folders, runs, threshold)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bleu_quartz.supply_injection")
    parser.add_argument("deck")
    parser.add_argument("--vdd-tone", type=float, default=10e-3, help="each VDD tone, V peak")
    parser.add_argument("--reference-tone", type=float, default=5e-3, help="tone on the reference, V peak")
    parser.add_argument("--buffer-tone", type=float, default=10e-3, help="each buffer bias tone, V peak")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    try:
        corner = corner_inputs(("SIGNOFF_VDD",))
        header = Path(corner["SIGNOFF_HEADER"]).read_text()
        netlist = Path(corner["SIGNOFF_NETLIST"]).read_text()
        deck = Path(options.deck).read_text()
        motional = float(corner["SIGNOFF_MOTIONAL"])
        threshold = 0.5 * float(corner["SIGNOFF_VDD"])
        runs = plan(options.vdd_tone, options.reference_tone, options.buffer_tone)
        figures = measure(header, netlist, deck, Path.cwd(), corner["SIGNOFF_DIR"], motional, threshold,
                          runs, options.jobs)
    except (SupplyError, InjectionError, EdgeError, WaveformError, OSError, ValueError) as error:
        print(f"supply_injection: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
