# Logic flow bench
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flow.reports import ReportError, design_size, route_violations, worst_slacks  # noqa: E402

FLOW = ROOT / "flow"
DESIGN = "sawrex_logic"
PLATFORM = "ihp-sg13g2"
THREADS = 4

# Liberty and wire scaling of each corner. The kit's extraction rules are nominal, so
# wires are taken 11% up at the slow corner and 11% down at the fast one.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


class FlowError(RuntimeError):
    """A step of the flow that failed or left no result."""


def log(message):
    print(f"flow: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(command, log_file, environment=None, cwd=None):
    """Run a command with its output in log_file; FlowError if it fails.

    The command runs in a process group of its own, which is stopped whole if the bench is
    stopped, because make and the flow's scripts leave openroad running otherwise.
    """
    with open(log_file, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd,
                                   env={**os.environ, **(environment or {})}, start_new_session=True)
        try:
            status = process.wait()
        except BaseException:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise
    if status != 0:
        raise FlowError(f"{command[0]} ended with status {status}; see {log_file}")


def stop(number, frame):
    raise SystemExit(f"stopped by signal {number}")


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        return None


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    platform = flow_home / "platforms" / PLATFORM
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    started = time.monotonic()

    # Synthesis to detailed routing in the stock flow
    log(f"running the stock flow to detailed routing in {orfs}, {THREADS} threads")
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={orfs}", f"NUM_CORES={THREADS}", "route"], work / "orfs.log")
    routed = results / "5_route.odb"
    if not routed.is_file():
        raise FlowError(f"the flow left no {routed.name}")
    log(f"routed after {time.monotonic() - started:.0f} s")

    # Timing at each corner in a session of its own
    texts = {}
    for corner, (liberty, factor) in CORNERS.items():
        report = work / f"timing_{corner}.rpt"
        log(f"timing at {corner}, wires x{factor}")
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
             str(FLOW / "timing.tcl")], work / f"timing_{corner}.log",
            {"SAWREX_CORNER": corner, "SAWREX_REPORT": str(report),
             "SAWREX_LIBERTY": str(platform / "lib" / liberty),
             "SAWREX_ODB": str(routed), "SAWREX_RC_FACTOR": str(factor),
             "SAWREX_RCX_RULES": str(platform / "rcx_patterns.rules"),
             "SAWREX_SPEF": str(work / f"{DESIGN}_{corner}.spef"),
             "SAWREX_SDC": str(FLOW / "constraint.sdc")})
        texts[str(report)] = read(report) or ""
    setup, hold, found = worst_slacks(texts, CORNERS)
    for corner, (corner_setup, corner_hold) in found.items():
        log(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")

    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    cells, area = design_size(texts[str(work / "timing_slow.rpt")])

    figure("setup_slack_ns", f"{setup:.4f}")
    figure("hold_slack_ns", f"{hold:.4f}")
    figure("route_violations", violations)
    figure("cells", cells)
    figure("area_um2", f"{area:.0f}")
    figure("wall_s", f"{time.monotonic() - started:.0f}")
    figure("cpu_s", f"{cpu_seconds():.1f}")


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, stop)
    try:
        main()
    except (FlowError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
