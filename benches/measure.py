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
            for line in trace_report(os.path.join(folder, "track_trace.txt")):
                print(line)
            for code, error in checkpoints:
                print(f"checkpoint e {error * 1e3:+8.2f} mV  code {code:+4d}  e/LSB {error / lsb:+7.2f}")
            print(f"err_lsb = {worst:.4f}")
            kick, _, (kick_point,) = track_report(os.path.join(folder, "track_kick.txt"),
                                                 os.path.join(folder, "track_lsb.txt"))
            print(f"kick e {kick_point[1] * 1e3:+8.2f} mV  code {kick_point[0]:+4d} at the first rise of locked")
            print(f"kick_err_lsb = {kick:.4f}")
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
