import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .dipolar import CRYSTAL
from .waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = Path("signoff/xo.toml")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CLOCK_CORNERS = ("tt", "ss_hot")
NOISE_CORNERS = ("tt", "ss_hot")
MODEL_BENCH = "model"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BENCH_NETLISTS = {"model": "model", "logic": "RTL", "flow": "routed"}
DRAWN_WORD = "extracted core and limiter"
NOT_RUN = "not run"

FIGURE_SIZE = (6.0, 3.5)  # in
DPI = 100
CLOCK_PERIODS = 4
CLOCK_START = 0.6e-6  # s, where the clock bench starts measuring

STEP_LINE = re.compile(r"step (\d+): im (\S+) uA rd (\S+) ohm xd (\S+) ohm power (\S+) mW")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")


class DatasheetError(RuntimeError):
    pass


# READERS
def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{what}: cannot read {path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_steps(path):
    """Dipolar steps from a post.log, as columns im (A), rd, xd (ohm) and power (W)."""
    rows = []
    for line_number, line in enumerate(read_text(path, "dipolar steps").splitlines(), start=1):
        if not line.startswith("step"):
            continue
        where = f"{path}:{line_number}"
        match = STEP_LINE.fullmatch(line.strip())
        if not match:
            raise DatasheetError(f"{where}: garbled step line '{line.strip()}'")
        im, rd, xd, power = (number(field, where) for field in match.groups()[1:])
        rows.append((im * 1e-6, rd, xd, power * 1e-3))
    if not rows:
        raise DatasheetError(f"{path} holds no step lines")
    im, rd, xd, power = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(im) <= 0.0):
        raise DatasheetError(f"{path}: the step currents do not rise")
    return {"im": im, "rd": rd, "xd": xd, "power": power}


def read_columns(path, columns):
    """Named numeric columns of a CSV file with a header line."""
    text = read_text(path, "table")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if not header:
        raise DatasheetError(f"{path} is empty")
    header = [name.strip() for name in header]
    missing = [name for name in columns if name not in header]
    if missing:
        raise DatasheetError(f"{path}: column {', '.join(missing)} missing from header {','.join(header)}")
    values = []
    for line_number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields where the header names {len(header)}")
        values.append([number(field, f"{path}:{line_number}") for field in fields])
    if len(values) < 2:
        raise DatasheetError(f"{path} holds {len(values)} data rows")
    table = np.array(values)
    return {name: table[:, header.index(name)] for name in columns}


def read_values(path):
    """spec/values.csv as {(row, where): (value, unit, netlist)}."""
    text = read_text(path, "sign-off figures")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is {header}, not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields where the header names 5")
        row, where, value, unit, netlist = fields
        values[(row, where)] = (number(value, f"{path}:{line_number}"), unit, netlist)
    return values


def read_figures(path):
    """Figures printed as 'name = value' in a command bench's log, in the order printed."""
    figures = {}
    for line in read_text(path, "model figures").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        figures[match.group(1)] = value
    if not figures:
        raise DatasheetError(f"{path} prints no figures")
    return figures


def read_rows(root, path=None):
    """The [[spec]] rows of the included files first, then of the configuration, with their bench."""
    path = path or root / CONFIGURATION
    try:
        with open(path, "rb") as handle:
            configuration = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    rows = []
    included = configuration.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.extend(read_rows(root, root / name))
    for spec in configuration.get("spec", []):
        rows.append(dict(spec, bench=spec["figure"].split(".")[0]))
    if not rows and path == root / CONFIGURATION:
        raise DatasheetError(f"no [[spec]] rows in {path}")
    return rows


# MEASURES
def envelope_peaks(time, signal):
    """Peak of each cycle, between rising zero crossings, with the time at which it occurs."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise DatasheetError("an envelope needs matching time and signal arrays")
    rising = np.flatnonzero((signal[:-1] < 0.0) & (signal[1:] >= 0.0)) + 1
    if rising.size < 2:
        raise DatasheetError("the signal crosses zero upwards fewer than twice")
    times, peaks = [], []
    for first, last in zip(rising[:-1], rising[1:]):
        index = first + int(np.argmax(signal[first:last]))
        times.append(time[index])
        peaks.append(signal[index])
    return np.array(times), np.array(peaks)


def worst(values, low=None, high=None):
    """(where, value) with the least margin to the limits, from {where: value}."""
    if not values:
        raise DatasheetError("no values to choose a worst from")
    if low is None and high is None:
        raise DatasheetError("a worst needs a limit")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values.items(), key=lambda item: margin(item[1]))


# FIGURE TABLE
def format_value(value):
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{format_value(low)} to {format_value(high)}{unit}"
    if low is not None:
        return f"at least {format_value(low)}{unit}"
    return f"at most {format_value(high)}{unit}"


def row_cells(row, values):
    """Figure cells by corner, the netlist word and the worst, for one row."""
    name = row["name"]
    corners = row.get("corners", ["tt"] if row.get("samples") else list(CORNERS))  # mismatch runs at tt alone
    found = {where: entry for (key, where), entry in values.items() if key == name}
    cells = {}
    for corner in CORNERS:
        if corner not in corners:
            cells[corner] = ""
            continue
        if row.get("samples"):
            samples = [entry[0] for where, entry in found.items()
                       if (match := SAMPLE_WHERE.match(where)) and match.group(1) == corner]
            if samples:
                cells[corner] = (f"{format_value(min(samples))} to {format_value(max(samples))}"
                                 f" ({len(samples)} samples)")
            else:
                cells[corner] = NOT_RUN
        elif corner in found:
            cells[corner] = format_value(found[corner][0])
        else:
            cells[corner] = NOT_RUN

    netlists = sorted({entry[2] for entry in found.values()})
    if row["bench"] in BENCH_NETLISTS:
        netlist = BENCH_NETLISTS[row["bench"]]
    else:
        # signoff names the whole circuit's netlist schematic while any block is, so the
        # drawn blocks are named here
        netlist = ", ".join(netlists).replace("schematic", DRAWN_WORD)

    figures = {where: entry[0] for where, entry in found.items()}
    if figures:
        where, value = worst(figures, row.get("min"), row.get("max"))
        worst_cell = f"{format_value(value)} ({where})"
    else:
        worst_cell = NOT_RUN
    return cells, netlist, worst_cell


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines


def generated_comment(run, source=None):
    of = f" of {source}" if source else ""
    return [f".. Generated by make datasheet (bleu_quartz/datasheet.py) from the run folder {run}{of}.",
            "   Do not edit this file.", ""]


def figure_table(rows, values, run, source=None):
    header = ["row", "limit", "kind", "netlist"] + list(CORNERS) + ["worst"]
    body = []
    for row in rows:
        cells, netlist, worst_cell = row_cells(row, values)
        kind = "stretch" if row.get("stretch") else "binding"
        body.append([f"``{row['name']}``", limit_text(row), kind, netlist]
                    + [cells[corner] for corner in CORNERS] + [worst_cell])
    return "\n".join(generated_comment(run, source) + list_table(header, body)) + "\n"


def model_table(figures_by_corner, run, source=None):
    names = []
    for figures in figures_by_corner.values():
        names.extend(name for name in figures if name not in names)
    header = ["figure"] + list(CORNERS)
    body = []
    for name in names:
        body.append([f"``model.{name}``"] + [
            format_value(figures_by_corner[corner][name])
            if corner in figures_by_corner and name in figures_by_corner[corner] else NOT_RUN
            for corner in CORNERS])
    return "\n".join(generated_comment(run, source) + list_table(header, body)) + "\n"


def model_figures(spec):
    figures = {}
    for corner in CORNERS:
        path = spec / MODEL_BENCH / corner / "command.log"
        if path.exists():
            figures[corner] = read_figures(path)
    if not figures:
        raise DatasheetError(f"no model run in {spec / MODEL_BENCH} (command.log at none of {', '.join(CORNERS)})")
    return figures


# PLOTS
def new_figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(FIGURE_SIZE[0], FIGURE_SIZE[1] + 1.0 * (rows - 1)),
                                dpi=DPI, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    print(f"datasheet: wrote {path}")


def plot_rd_xd(plt, spec, out):
    steps = {corner: read_steps(spec / "dipolar" / corner / "post.log") for corner in CORNERS}
    model_path = spec / MODEL_BENCH / "tt" / "model_table.csv"
    model = read_columns(model_path, ("im_peak_a", "rd_ohm", "xd_ohm")) if model_path.exists() else None

    figure, (rd_axis, xd_axis) = new_figure(plt, 2)
    for corner, table in steps.items():
        line, = rd_axis.plot(table["im"] * 1e6, table["rd"], marker=".", label=corner)
        xd_axis.plot(table["im"] * 1e6, table["xd"], marker=".", color=line.get_color(), label=corner)
    if model is not None:
        rd_axis.plot(model["im_peak_a"] * 1e6, model["rd_ohm"], "k--", label="model, tt")
        xd_axis.plot(model["im_peak_a"] * 1e6, model["xd_ohm"], "k--", label="model, tt")
    else:
        print(f"datasheet: no {model_path}, so Rd and Xd are drawn without the model")
    rd_axis.axhline(-CRYSTAL.rm, color="grey", linestyle=":", label=f"-Rm = {-CRYSTAL.rm:.0f} ohm")
    rd_axis.set_ylabel("Rd (ohm)")
    xd_axis.set_ylabel("Xd (ohm)")
    xd_axis.set_xlabel("motional current, peak (uA)")
    rd_axis.legend(fontsize="small", ncol=2)
    for axis in (rd_axis, xd_axis):
        axis.grid(True, alpha=0.3)
    save(figure, out / "datasheet_rd_xd.png")


def plot_powerup(plt, spec, out):
    signals = read_wrdata(spec / "startup" / "tt" / "startup.data", ("time", "v(xdut.vreg)", "i(vmot)"))
    peak_time, peaks = envelope_peaks(signals["time"], signals["i(vmot)"])
    model_path = spec / MODEL_BENCH / "tt" / "envelope.csv"
    model = read_columns(model_path, ("time_s", "im_peak_a", "regulated_a")) if model_path.exists() else None

    figure, axes = new_figure(plt, 2 if model is not None else 1)
    rail_axis = axes[0]
    current_axis = rail_axis.twinx()
    rail, = rail_axis.plot(signals["time"] * 1e6, signals["v(xdut.vreg)"], color="tab:blue", label="core rail")
    envelope, = current_axis.plot(peak_time * 1e6, peaks * 1e6, color="tab:red", label="motional current, peak")
    rail_axis.set_xlabel("time (us)")
    rail_axis.set_ylabel("core rail (V)")
    current_axis.set_ylabel("motional current, peak (uA)")
    current_axis.set_ylim(bottom=0.0)
    rail_axis.legend(handles=[rail, envelope], loc="lower right", fontsize="small")
    rail_axis.set_title("startup bench, tt", fontsize="medium")
    rail_axis.grid(True, alpha=0.3)
    if model is not None:
        model_axis = axes[1]
        model_axis.semilogy(model["time_s"] * 1e6, model["im_peak_a"] * 1e6, label="envelope")
        model_axis.semilogy(model["time_s"] * 1e6, model["regulated_a"] * 1e6, "--", label="regulator's amplitude")
        model_axis.set_xlabel("time (us)")
        model_axis.set_ylabel("motional current, peak (uA)")
        model_axis.set_title("model, tt", fontsize="medium")
        model_axis.legend(fontsize="small")
        model_axis.grid(True, alpha=0.3)
    else:
        print(f"datasheet: no {model_path}, so the power-up is drawn without the model")
    save(figure, out / "datasheet_powerup.png")


def plot_clock(plt, spec, out):
    figure, (axis,) = new_figure(plt)
    for corner in CLOCK_CORNERS:
        signals = read_wrdata(spec / "clock" / corner / "clock.data", ("time", "v(clk_out)"))
        time = signals["time"]
        shown = (time >= CLOCK_START) & (time <= CLOCK_START + CLOCK_PERIODS / 40e6)
        if np.count_nonzero(shown) < 2:
            raise DatasheetError(f"{spec / 'clock' / corner / 'clock.data'} ends before {CLOCK_START * 1e6:g} us")
        axis.plot((time[shown] - CLOCK_START) * 1e9, signals["v(clk_out)"][shown], label=corner)
    axis.set_xlabel(f"time after {CLOCK_START * 1e6:g} us (ns)")
    axis.set_ylabel("clk_out (V)")
    axis.set_title("clock bench, 0.5 pF load", fontsize="medium")
    axis.set_ylim(-0.1, 1.6)
    axis.legend(fontsize="small", loc="upper center", ncol=2)
    axis.grid(True, alpha=0.3)
    save(figure, out / "datasheet_clock.png")


def plot_loop_gain(plt, spec, out):
    figure, (gain_axis, phase_axis) = new_figure(plt, 2)
    for corner in CORNERS:
        signals = read_wrdata(spec / "ldo_loop" / corner / "loop_gain.data",
                              ("frequency", "loop_gain_db", "loop_phase_deg"))
        line, = gain_axis.semilogx(signals["frequency"], signals["loop_gain_db"], label=corner)
        phase_axis.semilogx(signals["frequency"], signals["loop_phase_deg"], color=line.get_color(), label=corner)
    gain_axis.axhline(0.0, color="grey", linestyle=":")
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_title("regulator loop at the start load", fontsize="medium")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize="small", ncol=2)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, out / "datasheet_loop_gain.png")


def plot_phase_noise(plt, spec, out):
    parts = (("total_dbc_hz", "total", "-"), ("loop_dbc_hz", "core loop", "--"),
             ("limiter_carrier_dbc_hz", "limiter, near the carrier", ":"),
             ("limiter_offset_dbc_hz", "limiter, at the offset", "-."))
    figure, (axis,) = new_figure(plt)
    for corner in NOISE_CORNERS:
        table = read_columns(spec / MODEL_BENCH / corner / "phase_noise.csv",
                             ("offset_hz",) + tuple(part[0] for part in parts))
        color = None
        for column, label, style in parts:
            line, = axis.semilogx(table["offset_hz"], table[column], linestyle=style, color=color,
                                  label=f"{corner}, {label}")
            color = line.get_color()
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("phase noise, estimate from .noise (model)", fontsize="medium")
    axis.legend(fontsize="x-small", ncol=2)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, out / "datasheet_phase_noise.png")


# MAIN
def generate(run, out, root=ROOT, source=None):
    spec = run / "spec"
    rows = read_rows(root)
    values = read_values(spec / "values.csv")
    models = model_figures(spec)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    for plot in (plot_rd_xd, plot_powerup, plot_clock, plot_loop_gain, plot_phase_noise):
        plot(plt, spec, out)
        plt.close("all")

    (out / "datasheet_table.rst").write_text(figure_table(rows, values, run, source))
    print(f"datasheet: wrote {out / 'datasheet_table.rst'}")
    (out / "datasheet_model.rst").write_text(model_table(models, run, source))
    print(f"datasheet: wrote {out / 'datasheet_model.rst'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bleu_quartz.datasheet",
                                     description="Datasheet plots and tables from a sign-off run folder.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/xo"), help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the plots and tables")
    parser.add_argument("--source", default=None,
                        help="which run made the folder, written into the tables' first line")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.run, arguments.out, source=arguments.source)
    except (DatasheetError, WaveformError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
