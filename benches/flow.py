import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

from measure import MeasureError, flow_reports

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sar_ctrl.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
STAGE = pathlib.Path("ihp-sg13g2", "sar_ctrl", "base")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
THREADS = 2


class FlowError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def clean(folder):
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    for log in ["flow.log", *(f"sta_{corner}.log" for corner in CORNERS)]:
        (folder / log).unlink(missing_ok=True)


def place_and_route(folder):
    log = folder / "flow.log"
    command = ["make", "-C", setting("FLOW_HOME"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={THREADS}"]
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise FlowError(f"flow stopped with exit {result.returncode}, see {log}")


def require(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read(path):
    return require(path).read_text(errors="replace")


def route_violations(folder):
    report = flow_reports.drc_violations(read(folder / "reports" / STAGE / "5_route_drc.rpt"))
    logged = flow_reports.route_log_violations(read(folder / "logs" / STAGE / "5_2_route.log"))
    # an empty report also stands for a clean route, so the router's own count must agree
    if report != logged:
        raise FlowError(f"DRC report lists {report} violations, route log {logged}")
    return report


def worst_slack(folder, corner):
    results = folder / "results" / STAGE
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    liberty = pathlib.Path(setting("PDK_ROOT")) / LIBERTY.format(CORNERS[corner])
    for path in (netlist, spef, liberty):
        require(path)

    environment = dict(os.environ, STA_LIBERTY=str(liberty), STA_NETLIST=str(netlist),
                       STA_SPEF=str(spef), STA_SDC=str(SDC))
    command = ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=folder)
    log = folder / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA exited {result.returncode} at the {corner} corner, see {log}")

    text = result.stdout + result.stderr
    slack = flow_reports.worst_slack(text)

    # the clock tree's dummy loads drive nothing, so they alone may lack parasitics
    design = read(netlist)
    for pin in flow_reports.unannotated_drivers(text):
        if not flow_reports.unconnected(design, pin):
            raise FlowError(f"{pin} drives a net without parasitics at the {corner} corner")
    return slack


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    clean(folder)

    start = time.monotonic()
    place_and_route(folder)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {time.monotonic() - start:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of CPU",
          file=sys.stderr)

    violations = route_violations(folder)
    slow = worst_slack(folder, "slow")
    fast = worst_slack(folder, "fast")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")


def main():
    parser = argparse.ArgumentParser(description="place and route sar_ctrl and time it at the slow and fast corners")
    parser.add_argument("--folder", type=pathlib.Path,
                        help="run folder, by default $SIGNOFF_DIR or else build/flow")
    arguments = parser.parse_args()
    folder = arguments.folder or pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    try:
        run(folder.resolve())
    except (FlowError, MeasureError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
