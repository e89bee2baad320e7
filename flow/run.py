import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "flow"
DESIGN = "xo_trim"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# REPORT PARSING
def worst_slack(text, kind):
    if re.search(r"unconstrained endpoints|^\[ERROR", text, re.MULTILINE):
        raise FlowError("the timing run left endpoints unconstrained or stopped on an error")
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"worst slack {kind} is not a number: {found[0]}")
    return float(found[0])


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in the log")
    return int(found[-1])


def listed_violations(report):
    return len(re.findall(r"^violation type:", report, re.MULTILINE))


def route_violations(route_log, route_report, final_log, final_report):
    routed = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "violation count")
    if listed_violations(route_report) != routed:
        raise FlowError(f"the router counts {routed} violations and its report lists "
                        f"{listed_violations(route_report)}")
    antenna = last_count(final_log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna check")
    return routed + listed_violations(final_report) + antenna


def worst_over_corners(figures):
    if not figures:
        raise FlowError("no corner was timed")
    return min(figures.values())


# FLOW
def run(command, log, **kwargs):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **kwargs)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    build = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = build / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc hangs on a long TMPDIR, so the flow gets /tmp. The project's PYTHON_EXE is the one for
    # the kit's PCells, and the flow's own scripts keep their default interpreter.
    environment = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work))
    environment.pop("PYTHON_EXE", None)
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={SOURCE / 'config.mk'}",
         f"WORK_HOME={work}", "finish"],
        work / "make.log", cwd=work, env=environment)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")

    # TIMING, ONE CORNER AT A TIME
    setup, hold = {}, {}
    library = Path(flow_home) / "platforms" / PLATFORM / "lib"
    for corner, liberty in CORNERS.items():
        log = build / f"timing_{corner}.log"
        environment = dict(os.environ, TIMING_LIBERTY=str(library / liberty),
                           TIMING_ODB=str(results / "6_final.odb"),
                           TIMING_SPEF=str(results / "6_final.spef"),
                           TIMING_SDC=str(SOURCE / "xo_trim.sdc"))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(SOURCE / "timing.tcl")],
            log, cwd=build, env=environment)
        text = read(log)
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")
        print(f"{corner}: setup slack {setup[corner]} ns, hold slack {hold[corner]} ns", file=sys.stderr)

    # FINAL CHECKS
    log = build / "checks.log"
    final_report = build / "final_drc.rpt"
    final_report.unlink(missing_ok=True)
    environment = dict(os.environ, CHECK_ODB=str(results / "6_final.odb"), CHECK_REPORT=str(final_report))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(SOURCE / "checks.tcl")], log, cwd=build,
        env=environment)
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"),
                                  read(log), read(final_report))

    print(f"setup_slack_ns = {worst_over_corners(setup)}")
    print(f"hold_slack_ns = {worst_over_corners(hold)}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
