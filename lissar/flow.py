"""Stock OpenROAD flow on lissar_ctrl, with its routing and timing figures."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "lissar_ctrl"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def route_violations(metrics_text):
    """Violations left after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics give no violation count (found {value!r})")
    return value


def worst_slacks(report):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, text in SLACK.findall(report):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks in one report")
        try:
            found[kind] = float(text)
        except ValueError:
            raise FlowError(f"worst {kind} slack {text!r} is no number") from None
        if found[kind] != found[kind] or abs(found[kind]) > 1e6:
            raise FlowError(f"worst {kind} slack {text!r} is out of range")
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError(f"no worst {' or '.join(missing)} slack in the timing report")
    return found["max"], found["min"]


def run(command, log, env=None, cwd=None):
    print("running", " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with exit code {done.returncode}, see {log}:\n" + "\n".join(tail))


def run_flow(work):
    # Start from an empty work folder, because the flow's make does not track its configuration
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    run(["bash", str(FLOW / "run.sh"), str(work)], work / "flow.log")


def corner_timing(work, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    env = dict(os.environ,
               FLOW_LIBERTY=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNERS[corner]),
               FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(FLOW / "constraint.sdc"),
               FLOW_REPORT=str(work / f"timing_{corner}.rpt"))
    for name in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIBERTY"):
        if not Path(env[name]).is_file():
            raise FlowError(f"missing {env[name]}")
    log = work / f"timing_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")], log, env=env, cwd=work)
    return worst_slacks(log.read_text(errors="replace"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--reuse", action="store_true", help="read an earlier run in the work folder")
    args = parser.parse_args(argv)

    if args.work:
        work = args.work
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("openroad", "yosys", "make"):
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not on PATH")
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is unset")

        started = time.time()
        if not args.reuse:
            print(f"flow: {DESIGN} on {PLATFORM}, corners {' and '.join(CORNERS)}, in {work}", flush=True)
            run_flow(work)
            cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"flow: done in {time.time() - started:.0f} s wall, "
                  f"{(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU minutes", flush=True)

        metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"missing {metrics}")
        violations = route_violations(metrics.read_text())
        print(f"flow: {violations} violations after detailed routing", flush=True)

        slacks = {}
        for corner in CORNERS:
            slacks[corner] = corner_timing(work, corner)
            print(f"flow: corner {corner}, setup slack {slacks[corner][0]:.4f} ns, "
                  f"hold slack {slacks[corner][1]:.4f} ns", flush=True)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
