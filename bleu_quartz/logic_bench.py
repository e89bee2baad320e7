import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "xo_trim.sv"
BENCHES = ROOT / "rtl" / "tb"
CODES = 8
SELECTS = 8


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    top: str
    total: str  # what the bench counts through
    figure: str  # what it counts as bad
    expected_total: int
    detail: str  # start of each line that reports one bad count

    @property
    def source(self):
        return BENCHES / f"{self.top}.sv"

    def summary(self):
        return re.compile(
            rf"{self.top}: {self.total} = (\d+), {self.figure} = (\d+)")


LOGIC = Bench("xo_trim_tb", "checks", "failures", 2 * CODES * CODES, "FAIL ")
RESET = Bench("xo_trim_reset_tb", "outputs", "unknown_outputs", CODES * SELECTS, "UNKNOWN ")


def parse(bench, text):
    """The bench's count, from its own summary line and its detail lines."""
    lines = text.splitlines()
    if not lines:
        raise BenchError(f"{bench.top} printed nothing")

    # SUMMARY
    match = bench.summary().fullmatch(lines[-1].strip())
    if match is None:
        raise BenchError(f"{bench.top} did not end with its summary line: {lines[-1]!r}")
    total, count = int(match.group(1)), int(match.group(2))
    if total != bench.expected_total:
        raise BenchError(
            f"{bench.top} made {total} {bench.total}, expected {bench.expected_total}")
    if count > total:
        raise BenchError(f"{bench.top} counts {count} {bench.figure} in {total} {bench.total}")

    # DETAIL LINES
    details = 0
    for line in lines[:-1]:
        if line.startswith(bench.detail):
            details += 1
        else:
            raise BenchError(f"{bench.top} printed a line that cannot be parsed: {line!r}")
    if details != count:
        raise BenchError(
            f"{bench.top} reports {count} {bench.figure} but printed {details} of them")
    return count


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_bench(bench, rtl, folder):
    """Compile and simulate one bench in folder, and return what it printed."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for source in (rtl, bench.source):
        if not source.is_file():
            raise BenchError(f"{source} does not exist")
    image = folder / f"{bench.top}.vvp"
    compiled = subprocess.run(
        [iverilog, "-g2012", "-s", bench.top, "-o", str(image), str(rtl), str(bench.source)],
        cwd=folder, capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.top} (exit {compiled.returncode})")

    simulated = subprocess.run([vvp, "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{bench.top}.log").write_text(simulated.stdout + simulated.stderr)
    sys.stderr.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed on {bench.top} (exit {simulated.returncode})")
    return simulated.stdout


def measure(rtl, folder):
    failures = parse(LOGIC, run_bench(LOGIC, rtl, folder))
    unknown_outputs = parse(RESET, run_bench(RESET, rtl, folder))
    return failures, unknown_outputs


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bleu_quartz.logic_bench",
        description="Icarus benches of the trim decoder: function and power-up.")
    parser.add_argument("folder", nargs="?", type=Path,
                        help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="decoder source to test")
    args = parser.parse_args(argv)

    try:
        folder = args.folder
        if folder is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise BenchError("no work folder given and SIGNOFF_DIR is not set")
            folder = Path(os.environ["SIGNOFF_DIR"])
        if not folder.is_dir():
            raise BenchError(f"work folder {folder} does not exist")
        failures, unknown_outputs = measure(args.rtl.resolve(), folder.resolve())
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
