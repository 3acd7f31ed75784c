#!/usr/bin/env python3
"""Run the stock OpenROAD flow on the logic and print its figures as name = number lines.

Works in $SIGNOFF_DIR when set, else build/flow/. NUM_CORES (default 2) and FLOW_VARIANT
(default base) pass through to the flow.
"""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_TCL = ROOT / "flow" / "corner_timing.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "baffle_logic"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# REPORT PARSING

def parse_corner_slacks(text):
    """Worst setup and hold slack (ns) of each corner, from the corner sessions' output.

    Each section starts with 'corner NAME' and must hold exactly one 'worst slack max' and one
    'worst slack min' line with a number.
    """
    sections = re.split(r"^corner (\S+)\s*$", text, flags=re.M)
    slacks = {}
    for name, body in zip(sections[1::2], sections[2::2]):
        if name in slacks:
            raise FlowError(f"corner {name} is reported twice")
        found = {}
        for side in ("max", "min"):
            lines = re.findall(rf"^worst slack {side} (.*)$", body, flags=re.M)
            if len(lines) != 1:
                raise FlowError(f"corner {name}: {len(lines)} 'worst slack {side}' lines, expected one")
            match = re.fullmatch(NUMBER, lines[0].strip())
            if not match:
                raise FlowError(f"corner {name}: cannot read worst slack {side} from {lines[0].strip()!r}")
            found[side] = float(match.group(1))
        slacks[name] = {"setup": found["max"], "hold": found["min"]}
    return slacks


def parse_derate_pct(sdc_text):
    """The smaller of the early and late derates, in percent, from an SDC written by OpenSTA.

    A derate that names only cell or net delays, or only data or clock paths, counts only if the
    other kinds carry at least as much.
    """
    early, late = {}, {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if len(words) < 3:
            raise FlowError(f"cannot read the derate line {line.strip()!r}")
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"cannot read the derate line {line.strip()!r}") from None
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in words] or ["-cell_delay", "-net_delay"]
        paths = [path for path in ("-data", "-clock") if path in words] or ["-data", "-clock"]
        if "-early" in words:
            target, margin = early, 1 - factor
        elif "-late" in words:
            target, margin = late, factor - 1
        else:
            raise FlowError(f"derate line names neither -early nor -late: {line.strip()!r}")
        for kind in kinds:
            for path in paths:
                target[kind, path] = margin
    everything = [(kind, path) for kind in ("-cell_delay", "-net_delay") for path in ("-data", "-clock")]
    margins = []
    for side, found in (("early", early), ("late", late)):
        missing = [" ".join(key) for key in everything if key not in found]
        if missing:
            raise FlowError(f"no {side} derate on {', '.join(missing)}")
        margins += [found[key] for key in everything]
    return 100 * min(margins)


def parse_route_violations(log_text):
    """Violations left by the detailed router, from its last count in the routing log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.?\s*$", log_text, flags=re.M)
    if not counts:
        raise FlowError("the routing log has no count of violations")
    last = counts[-1].rstrip(".")
    if not re.fullmatch(r"\d+", last):
        raise FlowError(f"cannot read the violation count {last!r}")
    return int(last)


def read_metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the flow's final metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is not a number: {value!r}")
    return value


def parse_final_metrics(text):
    """Cells and utilisation in percent from the flow's 6_report.json, fill cells left out of both."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the flow's final metrics are not JSON: {error}") from None
    cells = read_metric(metrics, "finish__design__instance__count__stdcell")
    utilisation = read_metric(metrics, "finish__design__instance__utilization__stdcell")
    return {"cell_count": int(cells), "utilisation_pct": 100 * utilisation}


# RUNS

def folders(work, variant):
    return {kind: work / kind / PLATFORM / DESIGN / variant for kind in ("logs", "reports", "results")}


def run_flow(work, variant, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={variant}", f"NUM_CORES={cores}", "finish"]
    log = work / f"flow_{variant}.log"
    # Waiting threads sleep, because the flow shares the machine with the benches' simulations.
    environment = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")
    return wall


def run_corner(work, variant, corner, platform_dir):
    paths = folders(work, variant)
    environment = dict(os.environ, CORNER=corner, CORNER_LIB=str(platform_dir / "lib" / CORNER_LIBS[corner]),
                       CORNER_SDC=str(work / f"corner_{variant}_{corner}.sdc"),
                       RESULTS_DIR=str(paths["results"]), LOGIC_SDC=str(SDC))
    log = work / f"corner_{variant}_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(CORNER_TCL)]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the {corner} timing session stopped with exit code {result.returncode}, see {log}")
    return log.read_text(), Path(environment["CORNER_SDC"]).read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    variant = os.environ.get("FLOW_VARIANT", "base")
    # Two threads: beside the benches the flow took as long on two as on four, and the other two
    # only added processor time.
    cores = os.environ.get("NUM_CORES", "2")
    platform_dir = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / PLATFORM

    wall = run_flow(work, variant, cores)

    paths = folders(work, variant)
    slacks, derates = {}, []
    for corner in CORNER_LIBS:
        report, sdc = run_corner(work, variant, corner, platform_dir)
        found = parse_corner_slacks(report)
        if corner not in found:
            raise FlowError(f"the {corner} session reported no timing for its corner")
        slacks[corner] = found[corner]
        derates.append(parse_derate_pct(sdc))

    route_log = paths["logs"] / "5_2_route.log"
    final_metrics = paths["logs"] / "6_report.json"
    for path in (route_log, final_metrics):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
    figures = {"route_violations": parse_route_violations(route_log.read_text())}
    for corner in CORNER_LIBS:
        figures[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
    figures["derate_pct"] = min(derates)
    figures.update(parse_final_metrics(final_metrics.read_text()))
    figures["wall_s"] = wall

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
