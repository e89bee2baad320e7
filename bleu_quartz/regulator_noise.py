import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bleu_quartz.edges import EdgeError, edges_between, rising_edges, tone_conversions
from bleu_quartz.injection import (InjectionError, corner_inputs, device_noise, power_sum_dbc, print_figures,
                                   read_point, read_vectors, resolve_includes, share_dbc, simulate, tap,
                                   with_parameters)
from bleu_quartz.waveform import WaveformError, mean, read_wrdata, trapezoid_weights, window

CARRIER = 40e6
OFFSET = 100e3
SETTLE = 4.2e-6  # the regulator leaves the start operating point by then
STOP = 14.2e-6  # one period of the tone
CORE = "xo_core"
LDO = "xdut.xldo"
SINK_CURRENT = "@n.xdut.xcore.xmsink.nsg13_lv_nmos[ids]"
COLUMNS = ("time", "v(clk_out)", "v(vdd)", "v(xdut.xcore.gsink)", "v(xdut.vreg)", SINK_CURRENT,
           "v(xdut.xcore.gref)", "v(xdut.xcore.gbias)", "v(xdut.xcore.gdet)")

# Tone sources: resistors in series, the net the source sits on, and amplitude
# Every run carries one tone at the offset, so no product of two tones can fall on it. Each
# amplitude moves the settled sink gate by about 0.3 mV, because the sink runs near threshold
# and 1.4 mV on the gate already took 16 % off the XRF conversion.
SOURCES = {
    "vreg": (("xrref", "xrbias"), "vreg", 0.5e-3),
    "xrf": (("xrf",), "gsink", 0.5e-3),
    "xrdet": (("xrdet",), "gdet", 25e-6),
    "xrref": (("xrref",), "gref", 1e-3),
    "xrbias": (("xrbias",), "gbias", 0.5e-3),
    "xrdn": (("xrdn",), "gdet", 1e-3),
}
LINEARITY = ("xrf", "xrdet")  # run again at twice the amplitude where asked
LINEARITY_TOLERANCE = 0.1


class RegulatorNoiseError(ValueError):
    pass


# NETLIST
def name_tone(text, node, name):
    """Rename the source that injection.tap placed on node, and its inner net, after the tone."""
    lines = text.splitlines()
    inner = f"{node}_tone"
    placed = [i for i, line in enumerate(lines) if line.split()[:3] == ["Vtone", node, inner]]
    if len(placed) != 1:
        raise RegulatorNoiseError(f"{len(placed)} tone sources on {node}, one is needed")
    for index, line in enumerate(lines):
        fields = line.split()
        if inner in fields[1:3]:
            lines[index] = " ".join(f"{node}_{name}" if field == inner else field for field in fields)
    lines[placed[0]] = f"Vtone_{name} {node} {node}_{name} dc 0 ac 0 sin(0 {{tone_{name}}} {{tone_frequency}})"
    return "\n".join(lines) + "\n"


def tap_tone(text, cell, resistor, node, name):
    if f"{node}_tone" in text.split():
        raise RegulatorNoiseError(f"net {node}_tone already exists")
    return name_tone(tap(text, cell, resistor, node), node, name)


def tap_shared(text, cell, resistors, node, name):
    """One tone source between node and the given ends of several resistors, raising those ends."""
    lines = text.splitlines()
    opening = [i for i, line in enumerate(lines)
               if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell]
    if len(opening) != 1:
        raise RegulatorNoiseError(f"subcircuit {cell} found {len(opening)} times")
    end = next((i for i in range(opening[0] + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise RegulatorNoiseError(f"subcircuit {cell} has no .ends")

    inner = f"{node}_{name}"
    for resistor in resistors:
        found = [i for i in range(opening[0] + 1, end)
                 if lines[i].split()[:1] and lines[i].split()[0].lower() == resistor]
        if len(found) != 1:
            raise RegulatorNoiseError(f"{resistor} found {len(found)} times in {cell}")
        fields = lines[found[0]].split()
        ends = [field.lower() for field in fields[1:3]]
        if len(fields) < 4 or node not in ends:
            raise RegulatorNoiseError(f"{resistor} does not end on {node}")
        fields[1 + ends.index(node)] = inner
        lines[found[0]] = " ".join(fields)
    lines.insert(end, f"Vtone_{name} {inner} {node} dc 0 ac 0 sin(0 {{tone_{name}}} {{tone_frequency}})")
    return "\n".join(lines) + "\n"


def tapped_netlist(netlist):
    """Every source in place, so that all runs solve the same circuit and only amplitudes differ."""
    for name, (resistors, node, _) in SOURCES.items():
        if len(resistors) > 1:
            netlist = tap_shared(netlist, CORE, resistors, node, name)
        else:
            netlist = tap_tone(netlist, CORE, resistors[0], node, name)
    return netlist


def run_plan(linearity):
    """Each run's name, and the source and amplitude it carries (None for the reference)."""
    plan = {"reference": (None, 0.0)}
    for name, (_, _, amplitude) in SOURCES.items():
        plan[name] = (name, amplitude)
    if linearity:
        for name in LINEARITY:
            plan[f"{name}_double"] = (name, 2.0 * SOURCES[name][2])
    return plan


def tone_values(motional, source, amplitude):
    if source is not None and source not in SOURCES:
        raise RegulatorNoiseError(f"no tone source {source}")
    values = {"motional": motional, "tone_frequency": OFFSET}
    for name in SOURCES:
        values[f"tone_{name}"] = amplitude if name == source else 0.0
    return values


# FITS
def paired_shift(reference, modulated, carrier):
    """Edge by edge, how late the modulated run's edges fall against the reference's."""
    reference = np.asarray(reference, dtype=float)
    modulated = np.asarray(modulated, dtype=float)
    if reference.size < 16 or modulated.size < 2:
        raise RegulatorNoiseError(f"{reference.size} reference and {modulated.size} modulated edges")
    index = np.clip(np.searchsorted(modulated, reference), 1, modulated.size - 1)
    before, after = modulated[index - 1], modulated[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    shift = nearest - reference
    if np.max(np.abs(shift)) > 0.25 / carrier:
        raise RegulatorNoiseError("the two runs' edges do not pair up within a quarter period")
    return shift


def conversion_against(reference, modulated, carrier, frequency, amplitude):
    """Conversion of one tone in a modulated run, fitted against a reference run without tones.

    The reference's own settling is taken out edge by edge, and the shifts ride on an ideal
    carrier train so that edges.tone_conversions can fit them.
    """
    shift = paired_shift(reference, modulated, carrier)
    reference = np.asarray(reference, dtype=float)
    count = np.rint((reference - reference[0]) * carrier)
    if np.any(np.diff(count) != 1.0):
        raise RegulatorNoiseError("a reference edge is missing or doubled against the carrier period")
    return tone_conversions(reference[0] + count / carrier + shift, carrier, {"tone": (frequency, amplitude)})["tone"]


def sine_response(time, signal, frequency, amplitude):
    """Phasor per volt of a tone A sin(2 pi f t) in a signal, with offset, drift and curvature."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 16:
        raise RegulatorNoiseError("time and signal must be matching records of at least 16 samples")
    if not (frequency > 0.0 and amplitude > 0.0):
        raise RegulatorNoiseError("the tone needs a positive frequency and amplitude")
    span = time[-1] - time[0]
    if span * frequency < 0.9:
        raise RegulatorNoiseError(f"the record spans {span * frequency:.3g} periods of the tone")
    centre = (time - time[0] - span / 2.0) / span
    w = 2.0 * math.pi * frequency
    basis = np.column_stack([np.ones_like(time), centre, centre**2, np.cos(w * time), np.sin(w * time)])

    # Samples are weighted by the time each stands for, since the solver's steps are uneven
    weight = np.sqrt(trapezoid_weights(time))
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], signal * weight, rcond=None)
    return complex(solution[3], -solution[4]) / complex(0.0, -amplitude)


# NOISE RUNS
def spectrum_point(path, frequency=OFFSET):
    """The vectors of a .noise spectrum file at one frequency."""
    names, table = read_vectors(path)
    if "Plotname: Noise Spectral Density Curves" not in Path(path).read_text().splitlines()[:8]:
        raise RegulatorNoiseError(f"{path} is not a noise spectrum")
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in names:
            raise RegulatorNoiseError(f"{path} has no {needed} vector")
    found = [dict(zip(names, row)) for row in table if math.isclose(row[names.index("frequency")], frequency,
                                                                     rel_tol=1e-6)]
    if not found:
        raise RegulatorNoiseError(f"{path} has no point at {frequency:.6g} Hz")
    return found[0]


def gain(point):
    if not point["inoise_spectrum"] > 0.0:
        raise RegulatorNoiseError(f"no input-referred noise at {point['frequency']:.6g} Hz")
    return point["onoise_spectrum"] / point["inoise_spectrum"]


def own_density(path, resistors):
    """Series density of the resistors beside a tone source, from a .noise run driven by that source.

    The source is in series with the resistors, so their noise at the output divided by the
    source's gain is their own density.
    """
    point = spectrum_point(path)
    return math.sqrt(sum((device_noise(point, f"xdut.xcore.{resistor}") / gain(point)) ** 2 for resistor in resistors))


def flicker_density(path, resistor, frequency=OFFSET):
    """The 1/f part of a resistor's series density, by the full names of the model's sub-terms."""
    names, table = read_vectors(path)
    lines = Path(path).read_text().splitlines()
    first = lines.index("Variables:") + 1
    # Sub-term names hold spaces, which read_vectors cuts off
    full = [lines[first + index].split("\t")[2] for index in range(len(names))]
    row = next((row for row in table if math.isclose(row[0], frequency, rel_tol=1e-6)), None)
    if row is None:
        raise RegulatorNoiseError(f"{path} has no point at {frequency:.6g} Hz")
    parts = [row[index] for index, name in enumerate(full)
             if name.startswith(f"onoise_n.xdut.xcore.{resistor}.") and name.endswith("1/f noise")]
    if not parts:
        raise RegulatorNoiseError(f"{path} has no 1/f term under {resistor}")
    point = dict(zip(names, row))
    return math.sqrt(sum(part**2 for part in parts)) / gain(point)


def operating_value(point, name):
    # ngspice names a voltage vector made by let in the operating point's plot as v(name)
    for key in (name, f"v({name})"):
        if key in point:
            return point[key]
    raise RegulatorNoiseError(f"the operating point holds no {name}")


# FIGURES
def clock_edges(columns):
    return rising_edges(columns["time"], columns["v(clk_out)"], 0.5 * columns["v(vdd)"][-1])


def tone_figures(reference, reference_edges, folder, amplitude):
    """Conversion, its error and the sink gate's swing for one run against the reference."""
    run = read_wrdata(Path(folder) / "edges.data", COLUMNS)
    value, error = conversion_against(reference_edges, clock_edges(run), CARRIER, OFFSET, amplitude)
    time, (gate,) = window(run["time"], [run["v(xdut.xcore.gsink)"]], SETTLE, STOP)
    gate = gate - np.interp(time, reference["time"], reference["v(xdut.xcore.gsink)"])
    swing = abs(sine_response(time, gate, OFFSET, amplitude)) * amplitude
    return value, error, swing


def measure(folders, plan):
    """Figures of the runs in folders (a name to folder map covering plan)."""
    missing = [name for name in plan if name not in folders]
    if missing:
        raise RegulatorNoiseError(f"no run for {', '.join(missing)}")
    reference_folder = Path(folders["reference"])
    reference = read_wrdata(reference_folder / "edges.data", COLUMNS)

    # The last half period is left out so that every reference edge has a partner in the run
    reference_edges = edges_between(clock_edges(reference), SETTLE, STOP - 0.5 / CARRIER)

    figures = {}
    shares = []
    for name, (resistors, _, _) in SOURCES.items():
        _, amplitude = plan[name]
        value, error, swing = tone_figures(reference, reference_edges, folders[name], amplitude)
        path = reference_folder / f"noise_{name}.raw"
        if name == "vreg":
            # The path's own density is the LDO's noise on VREG, not the two resistors'
            rail = spectrum_point(reference_folder / "noise_rail.raw")
            density = device_noise(rail, LDO)
            figures["vreg_total_nv"] = rail["onoise_spectrum"] * 1e9
        else:
            density = own_density(path, resistors)
            figures[f"{name}_flicker_nv"] = flicker_density(path, name) * 1e9
        figures[f"{name}_tone_mv"] = amplitude * 1e3
        figures[f"{name}_rad_per_v"] = value.real
        figures[f"{name}_quadrature_rad_per_v"] = value.imag
        figures[f"{name}_magnitude_rad_per_v"] = abs(value)
        figures[f"{name}_error_rad_per_v"] = error
        figures[f"{name}_gate_mv"] = swing * 1e3
        figures[f"{name}_nv"] = density * 1e9
        figures[f"{name}_dbc"] = share_dbc(abs(value), density)
        shares.append(figures[f"{name}_dbc"])
    figures["regulator_dbc"] = power_sum_dbc(shares)

    # Linearity at twice the amplitude
    for name in LINEARITY:
        run = f"{name}_double"
        if run not in plan:
            continue
        _, amplitude = plan[run]
        value, error, swing = tone_figures(reference, reference_edges, folders[run], amplitude)
        figures[f"{run}_tone_mv"] = amplitude * 1e3
        figures[f"{run}_magnitude_rad_per_v"] = abs(value)
        figures[f"{run}_error_rad_per_v"] = error
        figures[f"{run}_gate_mv"] = swing * 1e3
        figures[f"{run}_ratio"] = abs(value) / figures[f"{name}_magnitude_rad_per_v"]
        figures[f"{run}_ratio_error"] = figures[f"{run}_ratio"] * math.hypot(
            error / abs(value), figures[f"{name}_error_rad_per_v"] / figures[f"{name}_magnitude_rad_per_v"])

    # Sink bias at the start operating point and settled
    start = read_point(reference_folder / "operating_point.raw")
    time, (gate, current) = window(reference["time"], [reference["v(xdut.xcore.gsink)"], reference[SINK_CURRENT]],
                                   SETTLE, STOP)
    figures["gsink_start_v"] = operating_value(start, "gsink")
    figures["gsink_settled_v"] = mean(time, gate)
    figures["sink_start_ua"] = operating_value(start, "sink_current") * 1e6
    figures["sink_settled_ua"] = mean(time, current) * 1e6
    return figures


def check_linearity(figures, tolerance=LINEARITY_TOLERANCE):
    """Both amplitudes must agree within the tolerance and three standard errors of the ratio."""
    for name in LINEARITY:
        ratio = figures.get(f"{name}_double_ratio")
        if ratio is None:
            continue
        allowed = tolerance + 3.0 * figures[f"{name}_double_ratio_error"]
        if not abs(ratio - 1.0) <= allowed:
            raise RegulatorNoiseError(f"{name.upper()} at twice the amplitude converts {ratio:.3f} times as much, "
                                      f"beyond {allowed:.0%}")


# RUNS
def run_all(header, netlist, deck, root, folder, motional, plan, jobs):
    tapped = tapped_netlist(netlist)
    body = resolve_includes(deck, root, netlist)

    def run(name):
        source, amplitude = plan[name]
        text = header + "\n" + tapped + with_parameters(body, tone_values(motional, source, amplitude))
        return simulate(Path(folder) / name, "run.sp", text)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(plan, pool.map(run, plan)))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bleu_quartz.regulator_noise")
    parser.add_argument("deck")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--linearity", default="", help="corners, with commas, that also run XRF and XRDET "
                                                        "at twice their amplitude")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    try:
        corner = corner_inputs()
        if options.jobs < 1:
            raise RegulatorNoiseError("--jobs must be at least 1")
        corners = {corner.strip() for corner in options.linearity.split(",") if corner.strip()}
        plan = run_plan(os.environ.get("SIGNOFF_CORNER", "") in corners)
        folder = Path(corner["SIGNOFF_DIR"])
        if options.reuse:
            folders = {name: folder / name for name in plan}
        else:
            folders = run_all(Path(corner["SIGNOFF_HEADER"]).read_text(),
                              Path(corner["SIGNOFF_NETLIST"]).read_text(), Path(options.deck).read_text(),
                              Path.cwd(), folder, float(corner["SIGNOFF_MOTIONAL"]), plan, options.jobs)
        figures = measure(folders, plan)
    except (RegulatorNoiseError, InjectionError, EdgeError, WaveformError, OSError) as error:
        print(f"regulator_noise: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    try:
        check_linearity(figures)
    except RegulatorNoiseError as error:
        print(f"regulator_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
