"""Tuning curve of one channel (follower, rsil, ring) at the typical corner, for the datasheet plot.

Writes its decks and logs under build/tuning/ and the plot to doc/plots/tuning_typ.png.
The PNG is generated: rerun this script (make tuning-plot) to remake it.
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
HEADER = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.param vdd = 1.2
"""
FIGURE = re.compile(r"^(\w+) = (\S*)$")
LP_GATES = [0.44, 0.46, 0.48, 0.50, 0.52, 0.55]
HR_GATES = [0.75, 0.80, 0.85, 0.90, 0.95]


class TuningError(Exception):
    pass


def parse_figures(text, names):
    """Figures printed as 'name = number'; every name must appear once with a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TuningError(f"unparsed figure line: {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise TuningError(f"missing figures: {', '.join(missing)}")
    return found


def subcircuits():
    """The project's netlists with the top subcircuit line that xschem leaves commented."""
    text = []
    for cell in ("vco_stage", "ring", "follower"):
        netlist = (ROOT / "build" / "cells" / f"{cell}.spice").read_text()
        netlist = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", netlist, flags=re.MULTILINE)
        text.append(netlist.replace("\n.end\n", "\n"))
    return "\n".join(text)


def deck_parts():
    """Title, models and cells, and the bench body, read once for every gate level."""
    title, rest = (ROOT / "benches" / "tuning" / "channel.sp").read_text().split("\n", 1)
    prelude = HEADER.format(models=KIT / "libs.tech/ngspice/models") + subcircuits()
    return title, prelude, rest


def run_point(vgate, folder, parts):
    title, prelude, rest = parts
    step, stop = ("5n", "8u") if vgate < 0.65 else ("0.2n", "0.8u")
    rest = rest.replace(".param vgate = 0.5", f".param vgate = {vgate}")
    rest = rest.replace("tran TSTEP TSTOP", f"tran {step} {stop}")
    deck = folder / f"gate_{vgate:.3f}.sp"
    deck.write_text("\n".join([title, prelude, rest]))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         env=environment, timeout=1800)
    (folder / f"gate_{vgate:.3f}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TuningError(f"ngspice failed at {vgate} V")
    return parse_figures(run.stdout, ["f_mhz", "i_ua"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "tuning_typ.png"))
    args = parser.parse_args(argv)
    folder = ROOT / "build" / "tuning"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((KIT / "libs.tech/ngspice/.spiceinit").read_text())
    gates = LP_GATES + HR_GATES
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        parts = deck_parts()
        points = list(pool.map(lambda vgate: run_point(vgate, folder, parts), gates))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100)
    for axis, group, label in ((axes[0], LP_GATES, "LP range"), (axes[1], HR_GATES, "HR range")):
        chosen = [point for vgate, point in zip(gates, points) if vgate in group]
        axis.plot(group, [point["f_mhz"] for point in chosen], "o-", color="black", markersize=3)
        axis.set_xlabel("gate (V)")
        axis.set_title(label, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    figure.suptitle("one channel, schematic, tt 1.20 V 27 C, 20 fF a tap", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    for vgate, point in zip(gates, points):
        print(f"gate {vgate:.3f} V: {point['f_mhz']:.3f} MHz, {point['i_ua']:.2f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
