import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "rovtrack_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Global density rules of the KLayout deck. They hold over a whole die after
# its fill, so they are counted apart and printed, never added to violations.
CHIP_DENSITY_RULES = frozenset({
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
})

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def last_count(text, pattern, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise ReportError(f"no {what} line")
    return int(matches[-1])


# ROUTING DRC
def route_drc(route_log, drc_report):
    logged = last_count(route_log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                        "DRT-0199 violation count")
    listed = 0
    for line in drc_report.splitlines():
        entry = line.strip()
        if not entry:
            continue
        if entry.startswith("violation type:"):
            listed += 1
        elif not re.match(r"(srcs:|bbox\s*=|congestion information:)", entry):
            raise ReportError(f"unparsed line in the routing DRC report: {line!r}")
    if listed != logged:
        raise ReportError(f"routing DRC report lists {listed} violations, the router logged {logged}")
    return logged


# ANTENNAS
def antenna(route_log):
    nets = last_count(route_log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      "ANT-0002 net violation")
    pins = last_count(route_log, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$",
                      "ANT-0001 pin violation")
    if (nets == 0) != (pins == 0):
        raise ReportError(f"antenna check found {nets} nets and {pins} pins")
    return pins


# SLEW, CAPACITANCE AND FANOUT
def electrical(finish_report):
    counts = {}
    for name in ("slew", "fanout", "cap"):
        counts[name] = last_count(finish_report, rf"^max {name} violation count (\d+)\s*$",
                                  f"max {name} violation count")
    return counts


# KLAYOUT DRC
def klayout_drc(lyrdb_text):
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC database does not parse: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError("KLayout DRC database has no items section")
    counted = density = 0
    for item in root.find("items").findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise ReportError("KLayout DRC marker without a rule")
        if category in CHIP_DENSITY_RULES:
            density += 1
        else:
            counted += 1
    return counted, density


# CORNER SLACK
def corner_slack(text):
    tables = {}
    current = None
    for line in text.splitlines():
        entry = line.strip()
        header = re.fullmatch(r"corner (\w+) (\w+)", entry)
        if header:
            key = header.groups()
            if key[0] not in CORNERS or key[1] not in CHECKS:
                raise ReportError(f"unknown corner section {entry!r}")
            if key in tables:
                raise ReportError(f"corner section {entry!r} appears twice")
            current = tables[key] = []
            continue
        if not entry or re.fullmatch(r"Group\s+Slack", entry) or re.fullmatch(r"-+", entry):
            continue
        row = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", entry)
        if current is None or not row:
            raise ReportError(f"unparsed line in the corner slack report: {line!r}")
        current.append(float(row.group(2)))
    worst = {}
    for corner in CORNERS:
        slacks = []
        for check in CHECKS:
            if not tables.get((corner, check)):
                raise ReportError(f"no {check} slack at corner {corner}")
            slacks.extend(tables[(corner, check)])
        worst[corner] = min(slacks)
    return worst


# CELL USAGE
def cell_usage(report_log):
    start = report_log.rfind("Cell type report:")
    if start < 0:
        raise ReportError("no cell type report")
    rows = {}
    for line in report_log[start:].splitlines()[1:]:
        row = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not row:
            break
        rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
    if "Total" not in rows or len(rows) < 2:
        raise ReportError("cell type report has no total")
    total_cells, total_area = rows.pop("Total")
    if sum(cells for cells, _ in rows.values()) != total_cells \
            or abs(sum(area for _, area in rows.values()) - total_area) > 0.01 * len(rows):
        raise ReportError("cell type report rows do not add up to its total")
    fill_cells, fill_area = rows.get("Fill cell", (0, 0.0))
    return total_cells - fill_cells, total_area - fill_area


def figures(work):
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    route_log = read(logs / "5_2_route.log")
    read(reports / "drt_antennas.log")

    drc = route_drc(route_log, read(reports / "5_route_drc.rpt"))
    antennas = antenna(route_log)
    limits = electrical(read(reports / "6_finish.rpt"))
    klayout, density = klayout_drc(read(reports / "6_drc.lyrdb"))
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    cells, area = cell_usage(read(logs / "6_report.log"))

    return {
        "violations": drc + antennas + sum(limits.values()) + klayout,
        "slack_slow_ns": slack["slow"],
        "slack_fast_ns": slack["fast"],
        "route_drc": drc,
        "antenna_pins": antennas,
        "slew_violations": limits["slew"],
        "fanout_violations": limits["fanout"],
        "cap_violations": limits["cap"],
        "klayout_drc": klayout,
        "density_markers": density,
        "area_um2": round(area, 2),
        "cells": cells,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: reports.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
