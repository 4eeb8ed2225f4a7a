"""Figures of the whole-converter benches, read from ngspice wrdata files."""

import argparse
import os
import sys

import numpy as np

CODE_BITS = 9
GLITCH_LSB = 3
LATENCY = 2
SETTLE_CODES = 1
LEVEL_TOLERANCE = 1e-4
STAGES = 21
EDGE_INSTANTS = 255


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"missing column {name}") from None


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def sample(time, wave, instants):
    return np.interp(instants, time, wave)


def sample_codes(waves, vddd):
    """Code and VALID at each falling clock edge, with the input over the period that each code measures.

    The code registered on rising edge k reflects the phases sampled on edges
    k - LATENCY and k - LATENCY - 1, so its input is taken at those two edges.
    A code whose two input samples differ gets NaN as its input level.
    """
    time = column(waves, "time")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    clock = column(waves, "v(clk)")
    rises = crossings(time, clock, vddd / 2, rising=True)
    falls = crossings(time, clock, vddd / 2, rising=False)
    owner = np.searchsorted(rises, falls) - 1
    keep = owner >= LATENCY + 1
    instants, owner = falls[keep], owner[keep]
    if len(instants) == 0:
        raise MeasureError("the clock never toggles")
    code = np.zeros(len(instants), dtype=int)
    for bit in range(CODE_BITS):
        level = sample(time, column(waves, f"v(code{bit})"), instants) > vddd / 2
        code |= level.astype(int) << bit
    code = np.where(code >= 2 ** (CODE_BITS - 1), code - 2 ** CODE_BITS, code)
    valid = sample(time, column(waves, "v(valid)"), instants) > vddd / 2
    differential = column(waves, "v(vmp)") - column(waves, "v(vmn)")
    late = sample(time, differential, rises[owner - LATENCY])
    early = sample(time, differential, rises[owner - LATENCY - 1])
    source = np.where(np.abs(late - early) < LEVEL_TOLERANCE, late, np.nan)
    return instants, code, valid, source


def segments(code, valid, source, tolerance=LEVEL_TOLERANCE):
    """Runs of valid codes at one input level, less the first codes of each run."""
    runs = []
    start = 0
    for index in range(1, len(code) + 1):
        ended = (index == len(code) or valid[index] != valid[start]
                 or not abs(source[index] - source[start]) <= tolerance)
        if ended:
            if valid[start] and np.isfinite(source[start]):
                kept = code[start + SETTLE_CODES:index]
                if len(kept):
                    runs.append((source[start], kept))
            start = index
    return runs


def step_and_glitches(code, valid, source):
    """Mean-code step from the lowest to the highest input level, and codes far from their run's mean."""
    runs = segments(code, valid, source)
    if len(runs) < 2:
        raise MeasureError(f"need two input levels with valid codes, found {len(runs)}")
    low = min(runs, key=lambda run: run[0])
    high = max(runs, key=lambda run: run[0])
    if high[0] - low[0] <= 0:
        raise MeasureError("the input levels do not differ")
    step = float(np.mean(high[1]) - np.mean(low[1]))
    glitches = sum(int(np.sum(np.abs(kept - np.mean(kept)) > GLITCH_LSB)) for _, kept in runs)
    return step, glitches


def first_valid(instants, valid, after=0.0):
    later = np.nonzero(valid & (instants > after))[0]
    if len(later) == 0:
        raise MeasureError("VALID never rises")
    return float(instants[later[0]])


def system_figures(waves, vddd, prefix):
    instants, code, valid, source = sample_codes(waves, vddd)
    step, glitches = step_and_glitches(code, valid, source)
    figures = {f"{prefix}_step_lsb": step, f"{prefix}_glitches": glitches}
    if prefix == "lp":
        ramp = crossings(column(waves, "time"), column(waves, "v(vdda)"), 0.1 * vddd, rising=True)
        if len(ramp) == 0:
            raise MeasureError("no supply ramp in the record")
        figures["startup_us"] = (first_valid(instants, valid) - ramp[0]) * 1e6
    return figures


def modechange_figures(waves, vddd):
    instants, code, valid, source = sample_codes(waves, vddd)
    time = column(waves, "time")
    change = crossings(time, column(waves, "v(mode)"), vddd / 2, rising=True)
    if len(change) == 0:
        raise MeasureError("MODE never rises")
    invalid = np.nonzero(~valid & (instants > change[0]))[0]
    if len(invalid) == 0:
        raise MeasureError("VALID never falls after the mode change")
    ready = first_valid(instants, valid, after=instants[invalid[0]])
    after = instants >= ready
    kept = code[after & valid]
    if len(kept) < SETTLE_CODES + 2:
        raise MeasureError("too few HR codes after the settle window")
    glitches = int(np.sum(np.abs(kept - np.mean(kept)) > GLITCH_LSB))
    return {"settle_us": (ready - change[0]) * 1e6, "settle_glitches": glitches}


def ring_edges(time, taps, vring, instants):
    """Edges travelling in a ring at each instant.

    Each tap is read as high above half its ring's supply. An inverter ring
    with one edge has exactly one tap that still equals the tap before it; a
    ring with three edges has three such taps.
    """
    threshold = sample(time, vring, instants) / 2
    levels = np.array([sample(time, tap, instants) > threshold for tap in taps])
    return np.sum(levels == np.roll(levels, 1, axis=0), axis=0)


def powerup_figures(waves, stages=STAGES, instants=EDGE_INSTANTS):
    """Edges in each ring, the median over instants spread through the record, and each ring's tap-0 rate."""
    time = column(waves, "time")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not monotonic")
    spread = np.linspace(time[0], time[-1], instants + 2)[1:-1]
    figures = {}
    for ring in ("p", "n"):
        taps = [column(waves, f"v(t{ring}{k})") for k in range(stages)]
        vring = column(waves, f"v(vr{ring})")
        rises = crossings(time, taps[0] - vring / 2, 0.0, rising=True)
        if len(rises) < 3:
            raise MeasureError(f"tap 0 of ring {ring.upper()} rises {len(rises)} times: the ring does not run")
        figures[f"lp_edges_{ring}"] = int(np.median(ring_edges(time, taps, vring, spread)))
        figures[f"lp_tap0_{ring}_mhz"] = (len(rises) - 1) / (rises[-1] - rises[0]) / 1e6
    figures["lp_edges"] = max(figures["lp_edges_p"], figures["lp_edges_n"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lp", "hr", "modechange", "powerup"])
    parser.add_argument("data", nargs="?", help="default: $SIGNOFF_DIR/KIND.dat")
    parser.add_argument("--vddd", help="default: $SIGNOFF_VDDD")
    args = parser.parse_args(argv)
    data = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.kind}.dat")
    vddd = args.vddd if args.vddd is not None else os.environ.get("SIGNOFF_VDDD", "")
    try:
        try:
            vddd = float(vddd)
        except ValueError:
            raise MeasureError(f"no usable VDDD level: {vddd!r}") from None
        waves = read_wrdata(data)
        if args.kind == "powerup":
            figures = powerup_figures(waves)
        elif args.kind == "modechange":
            figures = modechange_figures(waves, vddd)
        else:
            figures = system_figures(waves, vddd, args.kind)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
