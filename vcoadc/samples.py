"""Mean, sigma and 3 sigma of a deck's printed figures over its mismatch samples.

signoff sim --samples N leaves one folder a sample (CORNER_sample_K), each with
the run.log in which the deck printed its figures as "name = number".
"""

import argparse
import glob
import math
import os
import re
import statistics
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SampleError(Exception):
    pass


def read_figures(path):
    """Figures printed in one run's log; a name printed twice keeps its last value."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def summarize(folder, names):
    """{name: (mean, sigma, samples)} over every sample folder under folder."""
    logs = sorted(glob.glob(os.path.join(folder, "*_sample_*", "run.log")))
    if len(logs) < 2:
        raise SampleError(f"{folder}: {len(logs)} sample runs, at least two are needed")
    values = {name: [] for name in names}
    for log in logs:
        figures = read_figures(log)
        for name in names:
            if name not in figures:
                raise SampleError(f"{log}: no figure {name}")
            try:
                value = float(figures[name])
            except ValueError:
                raise SampleError(f"{log}: {name} = {figures[name]!r} is not a number") from None
            if not math.isfinite(value):
                raise SampleError(f"{log}: {name} is {value}")
            values[name].append(value)
    return {name: (statistics.mean(found), statistics.stdev(found), len(found))
            for name, found in values.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the bench's folder of sample runs")
    parser.add_argument("names", nargs="+", help="figures to summarize")
    args = parser.parse_args(argv)
    try:
        summary = summarize(args.folder, args.names)
    except SampleError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    for name, (mean, sigma, count) in summary.items():
        print(f"{name}: mean {mean:+.4g}, sigma {sigma:.4g}, 3 sigma {3 * sigma:.4g} ({count} samples)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
