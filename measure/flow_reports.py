import math
import re

from .errors import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA prints 1e30 as the slack of a check that has no path
NO_PATH = 1e20


def drc_violations(text):
    """Count the markers in a detailed router report (5_route_drc.rpt)."""
    count = 0
    expected = "violation"
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:") and expected == "violation":
            count += 1
            expected = "srcs"
        elif stripped.startswith("srcs:") and expected == "srcs":
            expected = "bbox"
        elif re.fullmatch(r"bbox = \(.*\) - \(.*\) on Layer \S+", stripped) and expected == "bbox":
            expected = "violation"
        else:
            raise MeasureError(f"DRC report line {number} not understood: {line!r}")
    if expected != "violation":
        raise MeasureError("DRC report ends inside a violation")
    return count


def route_log_violations(text):
    """The violation count that the router gives after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise MeasureError("route log holds no violation count")
    return int(counts[-1])


def sta_slacks(text):
    """Setup and hold slack from a log of flow/sta.tcl, in ns."""
    for line in text.splitlines():
        if re.match(r"\s*(Error|Warning)\b", line):
            raise MeasureError(f"OpenSTA: {line.strip()}")
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{name} printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise MeasureError(f"{name} is not a number: {found[0]!r}")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise MeasureError(f"{name} = {found[0]}, no path was timed")
        slacks[name] = value
    return slacks


def unannotated_drivers(text):
    """Driver pins that report_parasitic_annotation lists as not annotated."""
    lines = text.splitlines()
    pins = []
    seen = set()
    for index, line in enumerate(lines):
        match = re.match(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if not match:
            continue
        seen.add(match.group(2))
        listed = []
        for following in lines[index + 1:index + 1 + int(match.group(1))]:
            if not following.startswith(" ") or not following.strip():
                break
            listed.append(following.strip())
        if len(listed) != int(match.group(1)):
            raise MeasureError(f"{match.group(0)} but {len(listed)} pins listed")
        pins += listed
    if seen != {"unannotated", "partially unannotated"}:
        raise MeasureError("parasitic annotation report missing")
    return pins


def unconnected(netlist, pin):
    """True when INSTANCE/PORT of a flat netlist has nothing on that port."""
    instance, _, port = pin.rpartition("/")
    if not instance:
        raise MeasureError(f"{pin!r} names no instance")
    statements = re.findall(rf"\s\\?{re.escape(instance)}\s*\((.*?)\);", netlist, re.DOTALL)
    if len(statements) != 1:
        raise MeasureError(f"instance {instance} found {len(statements)} times in the netlist")
    return not re.search(rf"\.{re.escape(port)}\s*\(", statements[0])


def worst_slack(text):
    """The lower of setup and hold slack in a log of flow/sta.tcl, in ns."""
    slacks = sta_slacks(text)
    return min(slacks["setup_slack_ns"], slacks["hold_slack_ns"])
