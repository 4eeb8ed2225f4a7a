"""Datasheet plots from bench records; writes doc/plots/*.png."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from vcoadc import measure  # noqa: E402


def codes_plot(data, vddd, title, output):
    waves = measure.read_wrdata(data)
    instants, code, valid, source = measure.sample_codes(waves, vddd)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    time = instants * 1e6
    top.step(time, code, where="post", color="black", linewidth=0.8)
    top.plot(time[~valid], code[~valid], "x", color="grey", markersize=3, label="VALID low")
    top.set_ylabel("CODE (LSB)")
    top.legend(loc="upper left", fontsize=8)
    top.set_title(title, fontsize=9)
    differential = (measure.column(waves, "v(vmp)") - measure.column(waves, "v(vmn)")) * 1e3
    bottom.plot(measure.column(waves, "time") * 1e6, differential, color="black", linewidth=0.8)
    bottom.set_ylabel("source (mV diff.)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("output")
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    codes_plot(args.data, args.vddd, args.title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
