"""Agreement of the model's LP mean code with the transistors' at five DC inputs."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from vcoadc import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = {"analog": ROOT / "benches" / "agree.sp", "whole": ROOT / "benches" / "agree_full.sp"}

# Differential inputs at the microphone. The LP step from -20 to +20 mV is
# about 27 LSB at typ, so these reach about 41 LSB each side, well inside the
# mod-336 window (-168 to 167).
INPUTS_V = (-0.06, -0.03, 0.0, 0.03, 0.06)
CLOCKS = 128

PERIOD = 1 / 1.28e6
RELEASE = 50e-9
STEP_CLOCKS = 8.5
STEP_EDGE = 20e-9

# codes skipped once both phase samples of a code see the new input
WAIT_CODES = 2

# the logic's phase: 42 tap events a ring period, counters of eight periods
TAP_EVENTS = 42
PERIOD_COUNTS = 8
PHASES = PERIOD_COUNTS * TAP_EVENTS

# A tap has switched once it passes these shares of its ring supply, and its
# event is timed where it crossed half the supply.
LOW, MIDDLE, HIGH = 0.3, 0.5, 0.7

# taps of one ring may differ by one event at the record's ends
TAP_SPREAD = 2

# a sampled logic level must lie this close to a rail, as a share of VDDD
RAIL_MARGIN = 0.2

LOG_ERROR = re.compile(r"^\s*(error|.*fatal)|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class AgreeError(Exception):
    pass


def step_time():
    return RELEASE + STEP_CLOCKS * PERIOD


def stop_time(clocks=CLOCKS, circuit="analog"):
    """End of the record, a little after the last clock edge that the window needs."""
    if circuit == "analog":
        edges = clock_edges(RELEASE + (STEP_CLOCKS + 4 + WAIT_CODES + clocks) * PERIOD)
        return float(edges[first_code(edges, step_time()) + clocks]) + 50e-9
    last_edge = STEP_CLOCKS + measure.LATENCY + 1 + WAIT_CODES + clocks + 1
    return RELEASE + last_edge * PERIOD + 50e-9


def record_lead():
    """Time from the input step to the first phase sample of the window, which the model's step needs."""
    edges = clock_edges(step_time() + (WAIT_CODES + 2) * PERIOD)
    return float(edges[first_code(edges, step_time())] - step_time())


def clock_edges(stop):
    """Rising edges of the bench clock up to stop: it starts low for half a period."""
    return np.arange(PERIOD / 2, stop, PERIOD)


def first_code(edges, start, wait=WAIT_CODES):
    """Index of the edge that opens the window's first code: the first whose
    phase sample sees the input applied at start, and wait codes more."""
    settled = np.nonzero(edges > start + STEP_EDGE)[0]
    if len(settled) == 0:
        raise measure.MeasureError("no clock edge after the input step")
    return int(settled[0]) + wait


def tap_events(time_axis, tap, supply):
    """Times at which one tap switched, either way, from its level as a share of its ring supply."""
    if np.any(supply <= 0):
        raise measure.MeasureError("the ring supply is not positive")
    share = tap / supply
    state = np.where(share > HIGH, 1, np.where(share < LOW, 0, -1))
    known = np.nonzero(state >= 0)[0]
    if len(known) == 0:
        raise measure.MeasureError("a tap never reaches a logic level")
    held = np.maximum.accumulate(np.where(state >= 0, np.arange(len(state)), known[0]))
    state = state[held]
    switched = np.nonzero(np.diff(state))[0] + 1

    above = share > MIDDLE
    passes = np.nonzero(above[:-1] != above[1:])[0]
    last = np.searchsorted(passes + 1, switched, side="right") - 1
    if np.any(last < 0):
        raise measure.MeasureError("a tap switched without crossing half its supply")
    index = passes[last]
    t0, t1 = time_axis[index], time_axis[index + 1]
    s0, s1 = share[index], share[index + 1]
    return t0 + (MIDDLE - s0) * (t1 - t0) / (s1 - s0)


def ring_phase(time_axis, taps, supply, instants):
    """Each instant's count of tap events since the record began, in 1/42 of a ring period.

    A ring of 21 inverters switches one tap at a time, so the count rises by
    42 a period. Every tap must show nearly the same count, or a tap is stuck
    or the record is garbled."""
    counts = np.array([np.searchsorted(tap_events(time_axis, tap, supply), instants, side="left")
                       for tap in taps])
    spread = counts[:, -1] - counts[:, 0]
    if np.max(spread) - np.min(spread) > TAP_SPREAD:
        raise measure.MeasureError(
            f"taps switched {int(np.min(spread))} to {int(np.max(spread))} times over the record")
    return counts.sum(axis=0)


def phase_codes(phase_p, phase_n):
    """Codes as the logic forms them: each ring's phase mod 336, its first
    difference mod 336, and P minus N read as -168 to 167."""
    states_p = np.mod(phase_p, PHASES)
    states_n = np.mod(phase_n, PHASES)
    advance_p = np.mod(np.diff(states_p), PHASES)
    advance_n = np.mod(np.diff(states_n), PHASES)
    return np.mod(advance_p - advance_n + PHASES // 2, PHASES) - PHASES // 2


def phase_window_mean(waves, vin, start, clocks=CLOCKS, wait=WAIT_CODES):
    """Mean of exactly `clocks` codes, counted from both rings' taps at the
    bench clock's rising edges, that follow the input applied at `start`."""
    time_axis = measure.column(waves, "time")
    if len(time_axis) < 2 or np.any(np.diff(time_axis) <= 0):
        raise measure.MeasureError("time is not increasing")
    edges = clock_edges(time_axis[-1])
    first = first_code(edges, start, wait)
    if len(edges) < first + clocks + 1:
        raise measure.MeasureError(f"only {max(len(edges) - first - 1, 0)} of {clocks} codes in the record")
    instants = edges[first:first + clocks + 1]

    differential = measure.column(waves, "v(vmp)") - measure.column(waves, "v(vmn)")
    seen = measure.sample(time_axis, differential, instants)
    if np.any(np.abs(seen - vin) > measure.LEVEL_TOLERANCE):
        raise measure.MeasureError(f"the input is not {vin * 1e3:g} mV over the window")

    phases = {}
    for ring in ("p", "n"):
        taps = [measure.column(waves, f"v(t{ring}{index})") for index in range(TAP_EVENTS // 2)]
        supply = measure.column(waves, f"v(vr{ring})")
        phases[ring] = ring_phase(time_axis, taps, supply, instants)
    return float(np.mean(phase_codes(phases["p"], phases["n"])))


def deck_text(vin, header, netlist, clocks=CLOCKS, template=None, root=ROOT, circuit="analog"):
    """The circuit's deck with its fields filled; template replaces the circuit's own deck."""
    template = DECKS[circuit] if template is None else template
    text = pathlib.Path(template).read_text()
    fields = {
        "{header}": str(header),
        "{netlist}": str(netlist),
        "{root}": str(root),
        "{vin}": f"{vin:.6g}",
        "{tstep}": f"{step_time():.9g}",
        "{tstop}": f"{stop_time(clocks, circuit):.9g}",
    }
    for key, value in fields.items():
        if key not in text:
            raise AgreeError(f"{template} has no {key} field")
        text = text.replace(key, value)
    return text


def sampled_codes(waves, vddd):
    """Code, VALID and the span of the input samples behind each code, read at each falling clock edge.

    The code registered on rising edge k reflects the phases sampled on edges
    k - LATENCY - 1 and k - LATENCY, so those two edges bound its input.
    """
    time_axis = measure.column(waves, "time")
    if np.any(np.diff(time_axis) < 0):
        raise measure.MeasureError("time is not monotonic")
    clock = measure.column(waves, "v(clk)")
    rises = measure.crossings(time_axis, clock, vddd / 2, rising=True)
    falls = measure.crossings(time_axis, clock, vddd / 2, rising=False)
    owner = np.searchsorted(rises, falls) - 1
    keep = owner >= measure.LATENCY + 1
    instants, owner = falls[keep], owner[keep]
    if len(instants) == 0:
        raise measure.MeasureError("the clock never toggles")

    levels = {name: measure.sample(time_axis, measure.column(waves, name), instants)
              for name in [f"v(code{bit})" for bit in range(measure.CODE_BITS)] + ["v(valid)"]}
    code = np.zeros(len(instants), dtype=int)
    for bit in range(measure.CODE_BITS):
        code |= (levels[f"v(code{bit})"] > vddd / 2).astype(int) << bit
    code = np.where(code >= 2 ** (measure.CODE_BITS - 1), code - 2 ** measure.CODE_BITS, code)
    valid = levels["v(valid)"] > vddd / 2

    # a level between the rails marks a code the logic did not drive cleanly
    undecided = np.zeros(len(instants), dtype=bool)
    for level in levels.values():
        undecided |= (level > RAIL_MARGIN * vddd) & (level < (1 - RAIL_MARGIN) * vddd)

    early = rises[owner - measure.LATENCY - 1]
    late = rises[owner - measure.LATENCY]
    return instants, code, valid, undecided, early, late


def window_mean(waves, vddd, vin, start, clocks=CLOCKS, wait=WAIT_CODES):
    """Mean of exactly `clocks` codes that follow the input applied at `start`, after `wait` codes."""
    instants, code, valid, undecided, early, late = sampled_codes(waves, vddd)
    differential = measure.column(waves, "v(vmp)") - measure.column(waves, "v(vmn)")
    time_axis = measure.column(waves, "time")

    settled = np.nonzero(early > start + STEP_EDGE)[0]
    if len(settled) == 0:
        raise measure.MeasureError("no code after the input step")
    first = settled[0] + wait
    window = slice(first, first + clocks)
    if len(code[window]) < clocks:
        raise measure.MeasureError(f"only {len(code[window])} of {clocks} codes in the record")

    seen = measure.sample(time_axis, differential, np.concatenate([early[window], late[window]]))
    if np.any(np.abs(seen - vin) > measure.LEVEL_TOLERANCE):
        raise measure.MeasureError(f"the input is not {vin * 1e3:g} mV over the window")
    if not np.all(valid[window]):
        raise measure.MeasureError(f"VALID is low for {int(np.sum(~valid[window]))} codes of the window")
    if np.any(undecided[window]):
        raise measure.MeasureError(f"{int(np.sum(undecided[window]))} codes of the window are not at the rails")
    return float(np.mean(code[window]))


def agree_error_pct(transistor_means, model_means):
    """Largest model error as a percentage of the transistors' span of mean codes."""
    transistor = np.asarray(transistor_means, dtype=float)
    model = np.asarray(model_means, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or len(transistor) < 2:
        raise AgreeError(f"need equal lists of at least two means, got {transistor.shape} and {model.shape}")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise AgreeError("a mean code is not finite")
    span = float(np.max(transistor) - np.min(transistor))
    if span <= 0:
        raise AgreeError("the transistors' mean codes do not span a range")
    return float(np.max(np.abs(model - transistor)) / span * 100)


def model_means(inputs, folder, clocks=CLOCKS):
    """The model's LP mean codes at the corner that signoff sets, for a step
    that arrives as long before the window as the bench's does.

    Both of the model's calls are made here and nowhere else.
    """
    try:
        import model
    except ImportError as error:
        raise AgreeError(f"the model cannot be imported: {error}") from error
    for name in ("lp_blocks", "mean_code", "ModelError"):
        if not hasattr(model, name):
            raise AgreeError(f"the model has no {name}")
    try:
        blocks = model.lp_blocks(folder)
        lead = record_lead()
        return [float(model.mean_code(blocks, vin, mode="lp", clocks=clocks, lead=lead)) for vin in inputs]
    except model.ModelError as error:
        raise AgreeError(f"model: {error}") from error


def check_log(folder):
    """A missing log or an error line in it is a failed simulation."""
    log = folder / "agree.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise AgreeError(f"{folder.name}: no log: {error}") from error
    for line in text.splitlines():
        if LOG_ERROR.search(line):
            raise AgreeError(f"{folder.name}: {line.strip()}; see {log}")


def run_folder(folder):
    """One ngspice run in its folder, and its wall time in seconds."""
    started = time.monotonic()
    with open(folder / "agree.log", "w") as handle:
        status = subprocess.run(["ngspice", "-b", "agree.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise AgreeError(f"ngspice exited {status} in {folder}; see {folder / 'agree.log'}")
    check_log(folder)
    return time.monotonic() - started


def input_name(vin):
    return f"in_{'m' if vin < 0 else 'p'}{abs(vin) * 1e3:02.0f}mv"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="codes a run (the row needs 128)")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in $SIGNOFF_DIR")
    parser.add_argument("--inputs", type=float, nargs="+", metavar="MV",
                        help="differential inputs in mV (the row needs the default five)")
    parser.add_argument("--circuit", choices=sorted(DECKS), default="analog",
                        help="analog: phases counted on the analog transistors (the row); "
                             "whole: codes of the whole circuit with its logic")
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        env = {key: os.environ.get(key, "") for key in
               ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDD")}
        missing = [key for key, value in env.items() if not value]
        if missing:
            raise AgreeError(f"not set: {' '.join(missing)}; the bench runs under signoff")
        try:
            vddd = float(env["SIGNOFF_VDDD"])
        except ValueError:
            raise AgreeError(f"no usable VDDD level: {env['SIGNOFF_VDDD']!r}") from None
        base = pathlib.Path(env["SIGNOFF_DIR"]).resolve()

        inputs = INPUTS_V if args.inputs is None else tuple(value * 1e-3 for value in args.inputs)
        folders = [base / input_name(vin) for vin in inputs]
        if not args.reuse:
            for folder, vin in zip(folders, inputs):
                folder.mkdir(parents=True, exist_ok=True)
                text = deck_text(vin, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], args.clocks,
                                 circuit=args.circuit)
                (folder / "agree.sp").write_text(text)

        # five transistor runs and the model's block runs side by side
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(folders) + 1) as pool:
            runs = [] if args.reuse else [pool.submit(run_folder, folder) for folder in folders]
            model_job = pool.submit(model_means, inputs, base / "model", args.clocks)
            failures = []
            for folder, job in zip(folders, runs):
                try:
                    print(f"minutes_{folder.name} = {job.result() / 60:.3g}")
                except AgreeError as error:
                    failures.append(str(error))
            if failures:
                raise AgreeError("; ".join(failures))
            if args.reuse:
                for folder in folders:
                    check_log(folder)
            transistor = []
            for folder, vin in zip(folders, inputs):
                try:
                    waves = measure.read_wrdata(folder / "agree.dat")
                    if args.circuit == "analog":
                        transistor.append(phase_window_mean(waves, vin, step_time(), args.clocks))
                    else:
                        transistor.append(window_mean(waves, vddd, vin, step_time(), args.clocks))
                except measure.MeasureError as error:
                    raise AgreeError(f"{folder.name}: {error}") from error
            for folder, mean in zip(folders, transistor):
                print(f"transistor_{folder.name} = {mean:.6g}")
            sys.stdout.flush()
            model = model_job.result()

        for folder, mean in zip(folders, model):
            print(f"model_{folder.name} = {mean:.6g}")
        print(f"agree_error_pct = {agree_error_pct(transistor, model):.6g}")
    except AgreeError as error:
        print(f"agree: {error}", file=sys.stderr)
        print(f"agree_minutes = {(time.monotonic() - started) / 60:.3g}")
        return 1
    print(f"agree_minutes = {(time.monotonic() - started) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
