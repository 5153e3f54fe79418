"""Flow bench: the control logic through the stock OpenROAD flow, with its routed figures."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "time_corners.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "channel_logic"
CHECKS = ("setup", "hold")

# Time both corners on the flow's own extraction, whose rules are nominal
CORNERS = ("slow", "fast")

# Bound a run well beyond its usual two minutes
FLOW_TIMEOUT_S = 1800
TIMING_TIMEOUT_S = 300


class FlowError(Exception):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    return Path(folder).resolve()


def flow_command(work, *targets):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", *targets]


def read_route_violations(text):
    """The detailed router's violation count after its last iteration."""
    if "DRT-0198" not in text:
        raise FlowError("the route log has no 'Complete detail routing' line")
    routing = text[:text.rindex("DRT-0198")]
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", routing, re.MULTILINE)
    if not found:
        raise FlowError("the route log has no 'Number of violations' line")
    return read_count(found[-1], "route violations")


def read_antenna_violations(text):
    """The nets that the last antenna check after detailed routing found."""
    if "DRT-0198" not in text:
        raise FlowError("the route log has no 'Complete detail routing' line")
    after = text[text.rindex("DRT-0198"):]
    found = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", after, re.MULTILINE)
    if not found:
        raise FlowError("the route log has no antenna check after detailed routing")
    return read_count(found[-1], "antenna violations")


def read_count(text, name):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{name}: '{text}' is no count")
    return int(text)


def read_corner_slacks(text):
    """{(corner, check): ns} from the timing session's 'corner C CHECK_slack_ns = X' lines."""
    slacks = {}
    for corner, check, value in re.findall(r"^corner (\w+) (\w+)_slack_ns = (\S+)$", text, re.MULTILINE):
        key = (corner, check)
        if key in slacks:
            raise FlowError(f"{check} slack at {corner} is printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{check} slack at {corner}: '{value}' is no number") from None
        # OpenSTA gives 1e30 where no path is timed
        if not math.isfinite(slack) or abs(slack) >= 1e20:
            raise FlowError(f"{check} slack at {corner} is {value}: no path was timed")
        slacks[key] = slack
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"the timing session gave no {check} slack at {corner}")
    return slacks


def worst_slacks(slacks):
    """The least setup and hold slack over the corners."""
    return {check: min(value for (_, name), value in slacks.items() if name == check) for check in CHECKS}


def read_flow_variables(work, names):
    """The flow's values of some variables, as its Makefile resolves them."""
    result = subprocess.run(flow_command(work, *(f"print-{name}" for name in names)), cwd=work,
                            capture_output=True, text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow's Makefile gave no {', '.join(missing) or 'variables'}: {result.stderr.strip()[-500:]}")
    return values


def run_flow(work, log_path):
    """Run the flow from synthesis to the final report, printing each stage."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(flow_command(work, "finish"), cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        try:
            for line in process.stdout:
                log.write(line)
                stage = re.match(r"^Running \S+, stage (\S+)", line) or \
                    re.match(r"^\S+/synth\.sh \S+ \S+/(\w+)\.log$", line)
                if stage:
                    print(f"flow: stage {stage.group(1)}", flush=True)
            process.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            process.kill()
            raise FlowError(f"the flow ran over {FLOW_TIMEOUT_S} s") from None
    if process.returncode != 0:
        tail = "".join(Path(log_path).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow stopped (exit {process.returncode}), see {log_path}\n{tail}")


def time_corners(work, variables):
    """Time the final layout at each corner on the flow's parasitics."""
    results = Path(variables["RESULTS_DIR"])
    spef_path = results / "6_final.spef"
    odb_path = results / "6_final.odb"
    for path in (spef_path, odb_path):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    environment = dict(os.environ, FINAL_ODB=str(odb_path), FLOW_SDC=str(SDC),
                       SLOW_LIB=variables["SLOW_LIB_FILES"], FAST_LIB=variables["FAST_LIB_FILES"],
                       SLOW_SPEF=str(spef_path), FAST_SPEF=str(spef_path))
    log_path = work / "time_corners.log"
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)], cwd=work,
                            env=environment, capture_output=True, text=True, timeout=TIMING_TIMEOUT_S)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the timing session stopped (exit {result.returncode}), see {log_path}")
    layout = re.search(r"^layout (\S+) x (\S+) um, (\d+) cells$", result.stdout, re.MULTILINE)
    if layout:
        print(f"flow: die {layout.group(1)} x {layout.group(2)} um, {layout.group(3)} cells", flush=True)
    return read_corner_slacks(result.stdout)


def main():
    work = work_folder()
    try:
        # Clear the last run, so that make redoes every stage
        for kind in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        print(f"flow: running the stock flow for {DESIGN} on {PLATFORM} in {work}", flush=True)
        variables = read_flow_variables(work, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        run_flow(work, work / "flow.log")

        # Count route and antenna violations
        route_log = Path(variables["LOG_DIR"]) / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"the flow left no {route_log}")
        route_text = route_log.read_text(errors="replace")
        route_violations = read_route_violations(route_text)
        antenna_violations = read_antenna_violations(route_text)
        print(f"flow: {route_violations} route and {antenna_violations} antenna violations", flush=True)

        # Time both corners
        print("flow: timing the routed layout at the slow and the fast corner", flush=True)
        slacks = time_corners(work, variables)
        for corner in CORNERS:
            print(f"flow: {corner} corner, setup slack {slacks[corner, 'setup']:.4f} ns, "
                  f"hold slack {slacks[corner, 'hold']:.4f} ns", flush=True)
        worst = worst_slacks(slacks)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: done in {usage.ru_utime + usage.ru_stime:.0f} CPU-seconds", flush=True)
    print(f"violations = {route_violations + antenna_violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
