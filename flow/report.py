#!/usr/bin/env python3
# Flow figures from the flow's own reports
import re
import sys
from pathlib import Path

DESIGN = "asap7/rinwin_control/base"
CORNER_LIBS = {"slow": "_SS_", "fast": "_FF_"}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"{path} is missing, run make flow first")
    return path.read_text()


def one_number(text, pattern, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{len(found)} matches of '{pattern}' in {where}, expected one")
    return float(found[0])


# Read the worst slacks of one corner's sign-off timing
def corner_slacks(reports, corner):
    path = reports / f"signoff_{corner}.rpt"
    text = read(path)
    if not re.search(rf"^corner {corner}$", text, re.MULTILINE):
        fail(f"{path} is not the {corner} corner's report")
    libs = re.findall(r"^liberty (\S+)$", text, re.MULTILINE)
    if not libs or any(CORNER_LIBS[corner] not in lib for lib in libs):
        fail(f"{path} does not load the {corner} corner's Liberty alone")
    if re.search(r"Found (\d+) unannotated drivers", text) is None:
        fail(f"no parasitic annotation summary in {path}")
    loaded = re.findall(r"^unannotated loaded drivers (\d+)\b(.*)$", text, re.MULTILINE)
    if len(loaded) != 1:
        fail(f"no count of unannotated loaded drivers in {path}")
    if int(loaded[0][0]) != 0:
        fail(f"{loaded[0][0]} loaded drivers without parasitics in {path}:{loaded[0][1]}")
    setup = one_number(text, r"^worst slack max (\S+)$", path)
    hold = one_number(text, r"^worst slack min (\S+)$", path)
    print(f"flow: {corner} corner from {path}", file=sys.stderr)
    return setup, hold


# Read the cell counts and the slew, capacitance and fanout checks of one corner
def corner_checks(reports, corner):
    path = reports / f"signoff_{corner}.rpt"
    text = read(path)
    checks = {
        "cells": one_number(text, r"^logic cells (\d+)$", path),
        "flops": one_number(text, r"^flops (\d+)$", path),
        "slew": one_number(text, r"^max slew violations (\d+)$", path),
        "capacitance": one_number(text, r"^max capacitance violations (\d+)$", path),
        "fanout": one_number(text, r"^max fanout violations (\d+)$", path),
        "fanout_limit": one_number(text, r"^max fanout limit (\S+)$", path),
        "largest_fanout": one_number(text, r"^largest fanout (\d+)\b", path),
    }
    return {name: int(value) if name != "fanout_limit" else value for name, value in checks.items()}


# Read the derate that the timing session held
def derate(reports, corner):
    path = reports / f"signoff_{corner}.sdc"
    text = read(path)
    early = [float(v) for v in re.findall(r"^set_timing_derate\b.*-early\b.*?(\d+\.\d+)\s*$", text, re.MULTILINE)]
    late = [float(v) for v in re.findall(r"^set_timing_derate\b.*-late\b.*?(\d+\.\d+)\s*$", text, re.MULTILINE)]
    if not early or not late:
        fail(f"no early and late set_timing_derate in {path}")
    return min(min((1 - e) * 100 for e in early), min((l - 1) * 100 for l in late))


# Read the detailed router's last violation count
def route_violations(logs):
    path = logs / "5_2_route.log"
    text = read(path)
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        fail(f"no violation count in {path}")
    if "Complete detail routing" not in text:
        fail(f"{path} does not show a completed detailed route")
    return int(counts[-1])


def main():
    if len(sys.argv) != 2:
        fail("usage: report.py FLOW_FOLDER")
    folder = Path(sys.argv[1])
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN

    slow_setup, slow_hold = corner_slacks(reports, "slow")
    fast_setup, fast_hold = corner_slacks(reports, "fast")
    applied = min(derate(reports, "slow"), derate(reports, "fast"))
    violations = route_violations(logs)
    slow = corner_checks(reports, "slow")
    fast = corner_checks(reports, "fast")
    if (slow["cells"], slow["flops"]) != (fast["cells"], fast["flops"]):
        fail("the slow and fast sign-off timing counted different cells or flops")

    print(f"setup_slack_slow_ps = {slow_setup:.2f}")
    print(f"hold_slack_slow_ps = {slow_hold:.2f}")
    print(f"setup_slack_fast_ps = {fast_setup:.2f}")
    print(f"hold_slack_fast_ps = {fast_hold:.2f}")
    print(f"derate_pct = {applied:.2f}")
    print(f"route_violations = {violations}")
    print(f"slew_violations = {max(slow['slew'], fast['slew'])}")
    print(f"capacitance_violations = {max(slow['capacitance'], fast['capacitance'])}")

    # Leave the fanout count out when no limit is in force
    #   Neither the kit's Liberty nor the constraints set one, and a limit set in the timing
    #   session crashes OpenROAD 26Q2 in its fanout check, so a count of 0 would check nothing
    #   and the row stays unmeasured. The largest fanout of a signal net is printed instead.
    print(f"largest_fanout = {max(slow['largest_fanout'], fast['largest_fanout'])}")
    if max(slow["fanout_limit"], fast["fanout_limit"]) >= 1e29:
        print("flow: no fanout limit is in force, so fanout_violations is not measured", file=sys.stderr)
    else:
        print(f"fanout_violations = {max(slow['fanout'], fast['fanout'])}")
    print(f"cells = {slow['cells']}")
    print(f"flops = {slow['flops']}")


main()
