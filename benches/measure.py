#!/usr/bin/env python3
"""Figures that the benches compute from the tables their decks write."""

import math
import os
import sys


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Rows of `columns` floats; a missing file, a short row or a non-number is an error."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {text}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite: {text}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: empty table")
    return rows


# DNL
def dnl(edges):
    """Worst |DNL| in LSB and the mean step, from (threshold code, edge voltage) pairs.

    The codes must run in unit steps without a gap, as the DAC sweep writes them.
    """
    if len(edges) < 3:
        raise MeasureError("a DNL needs at least three edges")
    ordered = sorted(edges)
    codes = [code for code, _ in ordered]
    for first, second in zip(codes, codes[1:]):
        if abs(second - first - 1) > 1e-9:
            raise MeasureError(f"codes {first} and {second} are not adjacent")
    volts = [volt for _, volt in ordered]
    steps = [second - first for first, second in zip(volts, volts[1:])]
    mean = (volts[-1] - volts[0]) / len(steps)
    if mean <= 0:
        raise MeasureError("the edges do not rise with the code")
    worst = max(abs(step / mean - 1) for step in steps)
    return worst, mean


def dnl_report(path):
    """Table rows: code, hi edge, lo edge (volts). Worst of the two comparators."""
    rows = read_table(path, 3)
    worst_hi, lsb_hi = dnl([(row[0], row[1]) for row in rows])
    worst_lo, lsb_lo = dnl([(row[0], row[2]) for row in rows])
    return max(worst_hi, worst_lo), (lsb_hi + lsb_lo) / 2


# TRACKING ERROR
def track_error(checkpoints, lsb):
    """Worst |k + 1/2 - e/LSB| over (k, e) checkpoints, e and lsb in volts."""
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    if not checkpoints:
        raise MeasureError("no checkpoint")
    return max(abs(code + 0.5 - error / lsb) for code, error in checkpoints)


def signed_code(bits):
    """Seven bit levels, bit 0 first, as a two's complement code."""
    if len(bits) != 7:
        raise MeasureError("a code has seven bits")
    value = sum(int(bit) << index for index, bit in enumerate(bits))
    return value - 128 if value >= 64 else value


def track_report(path, lsb_path):
    """Checkpoint rows: e (volts), then code bits 0..6 as 0/1. LSB row: edge at +32, edge at -32."""
    rows = read_table(path, 8)
    checkpoints = []
    for row in rows:
        if any(bit not in (0.0, 1.0) for bit in row[1:]):
            raise MeasureError(f"{path}: a code bit is not 0 or 1: {row}")
        checkpoints.append((signed_code(row[1:]), row[0]))
    (upper, lower), = read_table(lsb_path, 2)
    lsb = (upper - lower) / 64
    return track_error(checkpoints, lsb), lsb, checkpoints


def trace_report(path):
    """Trace rows: time (s), e (volts), code (as a level sum), locked (volts); printed, not judged."""
    lines = []
    for time, error, code, locked in read_table(path, 4):
        lines.append(f"trace {time * 1e6:6.1f} us  e {error * 1e3:+8.2f} mV  code {round(code):+4d}"
                     f"  locked {int(locked > 0.5)}")
    return lines


# DECISIONS AND LOCK
CLOCK_PERIOD = 500e-9
LOCK_LIMIT_LSB = 0.25


def edge_table(path):
    """Rows of one rising clock edge each: time (s), e (volts), signed code, locked (0 or 1).

    The edges must follow each other by one clock period, because the decision edges are
    told apart from the sample edges by their place in the table.
    """
    edges = []
    for time, error, code, locked in read_table(path, 4):
        if code != round(code) or not -64 <= code <= 63:
            raise MeasureError(f"{path}: code {code} at {time} s is not a 7-bit signed integer")
        if locked not in (0.0, 1.0):
            raise MeasureError(f"{path}: locked {locked} at {time} s is not 0 or 1")
        edges.append((time, error, int(code), int(locked)))
    if len(edges) < 3:
        raise MeasureError(f"{path}: {len(edges)} edges, too few for a decision")
    for (first, *_), (second, *_) in zip(edges, edges[1:]):
        if abs(second - first - CLOCK_PERIOD) > 0.01 * CLOCK_PERIOD:
            raise MeasureError(f"{path}: edges at {first} and {second} s are not one clock period apart")
    return edges


def decision_rows(edges):
    """Indices of the decision edges that have a sample edge before them.

    The control decides on every second edge, and only a decision changes the code, so the
    first code change gives the parity. Every later change of code or locked must keep it.
    """
    changes = [index for index in range(1, len(edges))
               if edges[index][2:] != edges[index - 1][2:]]
    first = next((index for index in changes if edges[index][2] != edges[index - 1][2]), None)
    if first is None:
        raise MeasureError("the code never changes, so no decision edge is known")
    parity = first % 2
    for index in changes:
        if index % 2 != parity:
            raise MeasureError(f"code or locked changes at {edges[index][0]} s, between decision edges")
    return [index for index in range(1, len(edges)) if index % 2 == parity]


def kick_code_diff(edges, steps):
    """Worst |code at the first rise of locked - code settled at the end| over the input steps.

    Returns the figure and one (start, end, rise time, rise code, settled code) per step.
    """
    if not steps:
        raise MeasureError("no input step")
    decisions = decision_rows(edges)
    results = []
    for start, end in steps:
        if end <= start:
            raise MeasureError(f"the step from {start} s ends at {end} s")
        inside = [index for index, edge in enumerate(edges) if start < edge[0] < end]
        if not inside or edges[0][0] > start or edges[inside[-1]][0] < end - 1.01 * CLOCK_PERIOD:
            raise MeasureError(f"the edge table does not cover the step from {start} to {end} s")
        rise = next((index for index in decisions if start < edges[index][0] < end
                     and edges[index][3] == 1 and edges[index - 1][3] == 0), None)
        if rise is None:
            raise MeasureError(f"locked never rises in the step from {start} to {end} s")
        results.append((start, end, edges[rise][0], edges[rise][2], edges[inside[-1]][2]))
    worst = max(abs(rise_code - settled) for *_, rise_code, settled in results)
    return worst, results


def window_distance(position, code):
    """LSB by which e/LSB lies outside the window [code, code + 1], 0 inside."""
    if position < code:
        return code - position
    if position > code + 1:
        return position - code - 1
    return 0.0


def lock_excess(edges, lsb):
    """Worst window distance of e at the sample edge over every decision that leaves locked high.

    Every decision edge of the table counts. Returns the figure and one (time, code, e/LSB,
    distance) per judged decision.
    """
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    judged = []
    for index in decision_rows(edges):
        time, _, code, locked = edges[index]
        if locked:
            position = edges[index - 1][1] / lsb
            judged.append((time, code, position, window_distance(position, code)))
    if not judged:
        raise MeasureError("no decision leaves locked high")
    return max(distance for *_, distance in judged), judged


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1:] == ["dnl"]:
            worst, lsb = dnl_report(os.path.join(folder, "dnl_edges.txt"))
            print(f"dnl_lsb = {worst:.4f}")
            print(f"lsb_mv = {lsb * 1e3:.4f}")
        elif argv[1:] == ["track"]:
            worst, lsb, checkpoints = track_report(os.path.join(folder, "track_points.txt"),
                                                   os.path.join(folder, "track_lsb.txt"))
            trace = trace_report(os.path.join(folder, "track_trace.txt"))
            kick, _, (kick_point,) = track_report(os.path.join(folder, "track_kick.txt"),
                                                 os.path.join(folder, "track_lsb.txt"))
            edges = edge_table(os.path.join(folder, "track_edges.txt"))
            steps = read_table(os.path.join(folder, "track_steps.txt"), 2)
            code_diff, step_results = kick_code_diff(edges, steps)
            excess, judged = lock_excess(edges, lsb)

            for line in trace:
                print(line)
            for code, error in checkpoints:
                print(f"checkpoint e {error * 1e3:+8.2f} mV  code {code:+4d}  e/LSB {error / lsb:+7.2f}")
            print(f"err_lsb = {worst:.4f}")
            print(f"kick e {kick_point[1] * 1e3:+8.2f} mV  code {kick_point[0]:+4d} at the first rise of locked")
            print(f"kick_err_lsb = {kick:.4f}")
            for start, end, rise_time, rise_code, settled in step_results:
                verdict = "" if rise_code == settled else "  MISS"
                print(f"kick step {start * 1e6:.2f} to {end * 1e6:.2f} us: locked rises at {rise_time * 1e6:.2f} us"
                      f" on code {rise_code:+d}, settled {settled:+d}{verdict}")
            for time, code, position, distance in judged:
                if distance > LOCK_LIMIT_LSB:
                    print(f"lock {time * 1e6:.2f} us: code {code:+d} with e/LSB {position:+.2f} at the sample,"
                          f" {distance:.2f} LSB outside")
            print(f"kick_code_diff = {code_diff}")
            print(f"lock_excess_lsb = {excess:.4f}")
            print(f"track_lsb_mv = {lsb * 1e3:.4f}")
        else:
            print("usage: measure.py dnl|track", file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
