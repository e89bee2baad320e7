import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, waveform
from .dipolar import DipolarError
from .dipolar_bench import BenchError, find_steps, settled_window
from .edges import EdgeError, edges_between, rising_edges, tone_conversions
from .injection import (InjectionError, device_noise, read_point, read_vectors, resolve_includes, simulate,
                        with_parameters)
from .model import ModelError, TwoPort
from .waveform import WaveformError

CARRIER = 40e6
LOADING_DECK = "benches/model_loading.sp"
CORE_DECK = "benches/model_core.sp"
CHECK_DECK = "benches/model_check.sp"

# Tone sources of the check run: the resistor between the two nets, the tone parameter
TONES = {
    "first": ("bias1", "gate1", "tone_first", 100e3),
    "second_p": ("bias2", "gate2p", "tone_second_p", 200e3),
    "second_n": ("bias2", "gate2n", "tone_second_n", 300e3),
}
SETTLE = 4.2e-6  # the check run leaves the operating point, as the dipolar deck's first step does
STOP = 14.2e-6
OFFSET = 100e3
START_CURRENT = 10e-6  # A, the envelope's initial motional current
ENVELOPE_STOP = 400e-6
ENVELOPE_STEPS = 40000
IN_LOOP_EXCLUDED = ("xdut.xlimiter", "xdut.xbuffer")  # outside the loop, past the base


class ModelBenchError(RuntimeError):
    pass


# NETLIST
def tap_between(netlist, cell, first, second, parameter):
    """Copy of the netlist with a tone source between the second net and the one resistor to the first."""
    lines = netlist.splitlines()
    opening = [i for i, line in enumerate(lines)
               if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell]
    if len(opening) != 1:
        raise ModelBenchError(f"subcircuit {cell} found {len(opening)} times in the netlist")
    start = opening[0]
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ModelBenchError(f"subcircuit {cell} has no .ends")

    found = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) > 3 and fields[0].lower().startswith("x") and "rppd" in (field.lower() for field in fields):
            if {fields[1].lower(), fields[2].lower()} == {first, second}:
                found.append(index)
    if len(found) != 1:
        raise ModelBenchError(f"{len(found)} rppd resistors run from {first} to {second} in {cell}, one is needed")
    fields = lines[found[0]].split()
    side = 1 if fields[1].lower() == second else 2
    inner = f"{second}_{parameter}"
    fields[side] = inner
    lines[found[0]] = " ".join(fields)
    # Positive tone raises the gate
    lines.insert(end, f"Vtone_{parameter} {second} {inner} dc 0 sin(0 {{tone}} {{{parameter}}})")
    return "\n".join(lines) + "\n"


# READERS
def printed(log, names):
    """Values that an ngspice print left in its log as 'name = value'."""
    text = Path(log).read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelBenchError(f"{log}: {name} printed {len(found)} times, once is needed")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelBenchError(f"{log}: {name} is not a number: {found[0]}") from None
        if not math.isfinite(values[name]):
            raise ModelBenchError(f"{log}: {name} is not finite")
    return values


def read_sweep(path):
    """Real vectors of a multi-point ngspice ASCII raw file, by name."""
    try:
        names, table = read_vectors(path)
    except InjectionError as error:
        raise ModelBenchError(str(error)) from None
    if len(table) < 2:
        raise ModelBenchError(f"{path} holds {len(table)} points, a sweep needs two or more")
    table = np.array(table)
    return {name: table[:, k] for k, name in enumerate(names)}


def loading_two_port(log):
    names = [f"z{port}_{part}" for port in ("11", "21", "12", "22") for part in ("re", "im")]
    values = printed(log, names)
    return TwoPort(*(complex(values[f"z{port}_re"], values[f"z{port}_im"]) for port in ("11", "12", "21", "22")))


def core_table(path):
    """Settled core impedance at each held base current, and the sink's response to each step."""
    columns = ("time", "v(xtal)", "i(vbase)", "v(env)", "v(xcore.gsink)")
    signals = waveform.read_wrdata(path, columns)
    steps = find_steps(signals["time"], signals["v(env)"])
    rows, responses = [], []
    for step in steps:
        start, stop, _ = settled_window(step, CARRIER)
        time, (voltage, current) = waveform.window(signals["time"], (signals["v(xtal)"], signals["i(vbase)"]),
                                                   start, stop)
        voltage_fit = waveform.fit_sine(time, voltage, CARRIER)
        current_fit = waveform.fit_sine(time, current, CARRIER)
        if abs(current_fit.amplitude - step.level) > 0.02 * step.level:
            raise ModelBenchError(f"core step at {step.level * 1e6:.4g} uA carries {current_fit.amplitude * 1e6:.4g} uA")
        rows.append((current_fit.amplitude, waveform.impedance(voltage_fit, current_fit)))
        responses.append(waveform.window(signals["time"], (signals["v(xcore.gsink)"],), step.start, step.stop))
    return model.CoreTable.from_rows(rows), responses


def regulator_delay(core, responses, base_current):
    """Settling of the sink after the step nearest the base current; the first step leaves the operating point."""
    if len(responses) < 2:
        raise ModelBenchError("the core run holds no step after its first")
    nearest = 1 + int(np.argmin(np.abs(core.current[1:] - base_current)))
    previous_time, (previous,) = responses[nearest - 1]
    before = float(np.mean(previous[previous_time >= previous_time[-1] - 1.0 / CARRIER]))
    time, (sink,) = responses[nearest]
    return model.settling_time(time, sink, 1.0 / CARRIER, before)


# RUNS
def run_deck(header, netlist, deck, folder, name, values=None):
    body = resolve_includes(Path(deck).read_text(), Path.cwd(), netlist)
    if values:
        body = with_parameters(body, values)
    return simulate(Path(folder) / name, f"{name}.sp", header + "\n" + netlist + body)


def check_run(header, netlist, folder, im_peak, tone):
    tapped = netlist
    for first, second, parameter, _ in TONES.values():
        tapped = tap_between(tapped, "xo_limiter", first, second, parameter)
    values = {"motional": im_peak, "tone": tone}
    values.update({parameter: frequency for _, _, parameter, frequency in TONES.values()})
    return run_deck(header, tapped, CHECK_DECK, folder, "check", values)


def check_figures(folder, tone):
    columns = ("time", "v(xc)", "i(vmot)", "v(clk_out)", "v(vdd)")
    signals = waveform.read_wrdata(Path(folder) / "model_check.data", columns)
    cycles = math.floor((STOP - SETTLE) * CARRIER)
    start = STOP - cycles / CARRIER
    time, (voltage, current) = waveform.window(signals["time"], (signals["v(xc)"], signals["i(vmot)"]), start, STOP)
    impedance = waveform.impedance(waveform.fit_sine(time, voltage, CARRIER), waveform.fit_sine(time, current, CARRIER))

    edges = rising_edges(signals["time"], signals["v(clk_out)"], 0.5 * signals["v(vdd)"][-1])
    edges = edges_between(edges, start, STOP)
    conversions = tone_conversions(edges, CARRIER, {name: (frequency, tone)
                                                   for name, (_, _, _, frequency) in TONES.items()})
    return impedance, conversions


# PHASE NOISE
def phase_noise(folder, amplitude, frequency, q_loaded, conversions):
    gain = read_point(Path(folder) / "gain.raw")["base_to_output"]
    carrier = read_point(Path(folder) / "noise_carrier.raw")
    total = carrier["onoise_spectrum"]
    outside = math.sqrt(sum(device_noise(carrier, prefix) ** 2 for prefix in IN_LOOP_EXCLUDED))
    if outside > total:
        raise ModelBenchError("the limiter's and buffer's noise exceed the total at the carrier")
    loop_density = math.sqrt(total**2 - outside**2) / gain
    limiter_density = outside / gain

    offset_gain = read_sweep(Path(folder) / "gain_offset.raw")
    first = read_sweep(Path(folder) / "noise_first_pair.raw")
    second = read_sweep(Path(folder) / "noise_second_pair.raw")
    offsets = first["frequency"]
    for sweep in (offset_gain, second):
        if sweep["frequency"].shape != offsets.shape or not np.allclose(sweep["frequency"], offsets, rtol=1e-9):
            raise ModelBenchError("the offset sweeps do not share their frequencies")
    first_density = first["onoise_spectrum"] / offset_gain["first_gain"]
    second_density = second["onoise_spectrum"] / offset_gain["second_gain"]

    # A tone on one gate of the second pair is a differential step plus half of it in common,
    # so the pair's differential conversion is half the difference of the two.
    first_conversion = conversions["first"][0]
    second_conversion = (conversions["second_p"][0] - conversions["second_n"][0]) / 2.0

    parts = {
        "loop": model.leeson_dbc(offsets, loop_density, amplitude, frequency, q_loaded),
        "limiter_carrier": model.additive_dbc(np.full_like(offsets, limiter_density), amplitude),
        "limiter_offset": model.power_sum_dbc(model.threshold_dbc(first_conversion, first_density),
                                              model.threshold_dbc(second_conversion, second_density)),
    }
    total_dbc = model.power_sum_dbc(*parts.values())
    densities = {"loop_nv": loop_density * 1e9, "limiter_carrier_nv": limiter_density * 1e9,
                 "first_conversion_rad_per_v": abs(first_conversion),
                 "second_conversion_rad_per_v": abs(second_conversion)}
    return offsets, total_dbc, parts, densities


def at_offset(offsets, values, offset):
    if not offsets[0] <= offset <= offsets[-1]:
        raise ModelBenchError(f"{offset:.6g} Hz lies outside the noise sweep")
    return float(np.interp(math.log(offset), np.log(offsets), values))


def write_table(path, header, columns):
    rows = [",".join(header)] + [",".join(f"{value:.8g}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


# BENCH
def measure(header, netlist, folder, tone):
    loading = loading_two_port(run_deck(header, netlist, LOADING_DECK, folder, "loading") / "loading.log")
    core, responses = core_table(run_deck(header, netlist, CORE_DECK, folder, "core") / "model_core.data")

    result, rows = model.equilibrium(loading, core)
    slope = model.rd_slope_at(rows, result.im_peak)
    _, base_current = model.circuit_impedance(loading, core, result.im_peak)
    delay = regulator_delay(core, responses, base_current)
    damping = model.regulator_damping(result.im_peak, slope, delay)
    start = model.envelope(rows, delay, START_CURRENT, ENVELOPE_STOP, ENVELOPE_STEPS)
    startup = model.startup_time(start, result.im_peak)
    settled = start.im_peak[-1] / result.im_peak

    # Series loss of the loading: the terminal's real part with a lossless core
    loss = loading.terminal_impedance(complex(0.0, core.at(base_current).imag)).real
    q_loaded = model.loaded_q(result.frequency, loss)
    amplitude = abs(core.at(base_current)) * base_current

    check = check_run(header, netlist, folder, result.im_peak, tone)
    impedance, conversions = check_figures(check, tone)
    offsets, total_dbc, parts, densities = phase_noise(check, amplitude, result.frequency, q_loaded, conversions)

    write_table(Path(folder) / "model_table.csv", ("im_peak_a", "rd_ohm", "xd_ohm"), list(zip(*rows)))
    write_table(Path(folder) / "envelope.csv", ("time_s", "im_peak_a", "regulated_a"),
                (start.time[::100], start.im_peak[::100], start.regulated[::100]))
    write_table(Path(folder) / "phase_noise.csv",
                ("offset_hz", "total_dbc_hz", "loop_dbc_hz", "limiter_carrier_dbc_hz", "limiter_offset_dbc_hz"),
                (offsets, total_dbc, parts["loop"], parts["limiter_carrier"], parts["limiter_offset"]))

    figures = {
        "im_peak_ua": result.im_peak * 1e6,
        "pull_ppm": result.pull_ppm,
        "base_mv": amplitude * 1e3,
        "rd_check_ohm": impedance.real,
        "xd_check_ohm": impedance.imag,
        "rd_error_pct": model.rd_error_pct(impedance.real),
        "rd_slope_ohm_per_ua": slope * 1e-6,
        "regulator_delay_us": delay * 1e6,
        "regulator_damping": damping,
        "startup_us": startup * 1e6,
        "settled_ratio": settled,
        "loaded_q": q_loaded,
        "phase_noise_100k_dbc": at_offset(offsets, total_dbc, OFFSET),
        "loop_100k_dbc": at_offset(offsets, parts["loop"], OFFSET),
        "limiter_carrier_100k_dbc": at_offset(offsets, parts["limiter_carrier"], OFFSET),
        "limiter_offset_100k_dbc": at_offset(offsets, parts["limiter_offset"], OFFSET),
    }
    figures.update(densities)
    figures.update({f"{name}_error_rad_per_v": error for name, (_, error) in conversions.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bleu_quartz.model_bench")
    # Edge times carry integration noise of some picoseconds, which a 10 mV tone beats over 400 edges
    parser.add_argument("--tone", type=float, default=10e-3, help="tone amplitude, V peak")
    options = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise ModelBenchError(f"{', '.join(missing)} not set; run through signoff at a corner")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        figures = measure(header, netlist, os.environ["SIGNOFF_DIR"], options.tone)
    except (ModelBenchError, ModelError, BenchError, DipolarError, EdgeError, InjectionError,
            WaveformError, OSError, ValueError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
