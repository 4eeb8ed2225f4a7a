"""HR front-end noise at 1 kHz by block, from the noise bench's ngspice noise plot.

The bench writes its noise plot as an ASCII raw file at one frequency. Each
device's output noise density is the vector that its own terms extend:
onoise_n.xcore.x65.nsg13_lv_nmos is the device, onoise_n.xcore.x65.nsg13_lv_nmos_igs
one of its terms. The squared device densities add up to onoise_spectrum.

The extraction names the core's devices X0, X1, ..., so they are told apart by
their connections in the core's netlist:
  follower  an NMOS whose gate is GP or GN
  rsil      an rsil with an end on VRP or VRN
  ring      a MOS whose gate is a tap, TP0..TP20 or TN0..TN20

The input-referred density of a group of devices is

    e_in = sqrt(sum of e_out(device)^2) / gain,    gain = onoise_spectrum / inoise_spectrum

and the front end's, the row's figure, is every device but the rings'.
"""

import argparse
import math
import os
import re
import sys

CORE_INSTANCE = "xcore"
CORE_SUBCKT = "vco_core"
TAP = re.compile(r"^T[PN]\d+$")
SUM_TOLERANCE = 1e-3


class NoiseError(Exception):
    pass


def read_raw(path):
    """Names and values of an ASCII raw file with one point."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if points != 1:
        raise NoiseError(f"{path}: {points} points, the bench writes one frequency")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\t").split("\t")
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise NoiseError(f"{path}: no Values section after {len(names)} variables")
    fields = " ".join(lines[index + 1:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise NoiseError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise NoiseError(f"{path}: unparsed value: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise NoiseError(f"{path}: non-finite values")
    return names, values


def read_subckt(path, name=CORE_SUBCKT):
    """Elements of one subcircuit: {element name in lower case: (kind, nodes, model)}."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    elements = None
    for card in cards:
        tokens = card.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            elements = {}
        elif elements is None:
            continue
        elif keyword == ".ends":
            return elements
        elif keyword[0] == "x":
            words = [token for token in tokens[1:] if "=" not in token]
            if len(words) < 2:
                raise NoiseError(f"{path}: unparsed element {card!r}")
            elements[keyword] = ("x", [node.upper() for node in words[:-1]], words[-1].lower())
        elif keyword[0] in "rc" and len(tokens) >= 4:
            elements[keyword] = (keyword[0], [node.upper() for node in tokens[1:3]], "")
        else:
            raise NoiseError(f"{path}: unexpected element in {name}: {card!r}")
    raise NoiseError(f"{path}: no complete subcircuit {name}")


def classify(elements):
    """The group of each noisy element of the core, from its connections."""
    groups = {}
    for element, (kind, nodes, model) in elements.items():
        if kind == "c":
            continue
        if kind == "r":
            groups[element] = "core_other"
        elif "mos" in model and len(nodes) == 4:
            gate = nodes[1]
            if gate in ("GP", "GN") and "nmos" in model:
                groups[element] = "follower_p" if gate == "GP" else "follower_n"
            elif TAP.match(gate):
                groups[element] = "ring"
            elif gate == "HOLD" and "nmos" in model and TAP.match(nodes[0]):
                groups[element] = "ring"
            else:
                raise NoiseError(f"{element}: a {model} with its gate on {gate} is neither follower nor ring")
        elif model == "rsil" and len(nodes) == 3:
            ends = set(nodes[:2])
            if ends == {"VRP", "VRN"} or not ends & {"VRP", "VRN"}:
                raise NoiseError(f"{element}: an rsil between {nodes[0]} and {nodes[1]}")
            groups[element] = "rsil_p" if "VRP" in ends else "rsil_n"
        else:
            raise NoiseError(f"{element}: unexpected {model or kind} in the core")
    for group in ("follower_p", "follower_n", "rsil_p", "rsil_n", "ring"):
        if group not in groups.values():
            raise NoiseError(f"the core has no {group.replace('_', ' ')}")
    return groups


def device_vectors(names):
    """Names of the per-device densities: those that no other name is a prefix of, before '_' or ' '."""
    known = set(names)
    devices = []
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        cuts = [index for index, char in enumerate(name) if char in "_ " and index > len("onoise_")]
        if not any(name[:cut] in known for cut in cuts):
            devices.append(name)
    return devices


def group_of(name, core_groups):
    path = name.split(".")
    if len(path) < 3:
        raise NoiseError(f"unexpected noise vector {name!r}")
    if path[1] == CORE_INSTANCE:
        try:
            return core_groups[path[2]]
        except KeyError:
            raise NoiseError(f"{name}: {path[2]} is not a noisy element of the core's netlist") from None
    if path[1] in ("xres_p", "xres_n"):
        return "pseudores"
    return "other"


def figures(names, values, core_groups):
    vector = dict(zip(names, values))
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in vector:
            raise NoiseError(f"no {needed} in the noise plot")
    total_out = vector["onoise_spectrum"]
    if not vector["inoise_spectrum"] > 0 or not total_out > 0:
        raise NoiseError("the total densities are not positive")
    gain = total_out / vector["inoise_spectrum"]

    power = {}
    gate = 0.0
    rsil_thermal = 0.0
    for name in device_vectors(names):
        group = group_of(name, core_groups)
        power[group] = power.get(group, 0.0) + vector[name] ** 2
        if group.startswith("follower"):
            for term in ("_igs", "_igd"):
                if name + term not in vector:
                    raise NoiseError(f"{name}: no {term[1:]} gate-current term")
                gate += vector[name + term] ** 2
        if group.startswith("rsil"):
            key = name + "_body thermal noise"
            if key not in vector:
                raise NoiseError(f"{name}: no body thermal term")
            rsil_thermal += vector[key] ** 2
    summed = sum(power.values())
    if abs(summed - total_out ** 2) > SUM_TOLERANCE * total_out ** 2:
        raise NoiseError(f"device terms add up to {math.sqrt(summed):.4g} V/rtHz, the total is {total_out:.4g}")
    for group in ("follower_p", "follower_n", "rsil_p", "rsil_n", "ring", "pseudores"):
        if group not in power:
            raise NoiseError(f"no noise vector of the {group.replace('_', ' ')}")

    def referred(part):
        return math.sqrt(max(part, 0.0)) / gain * 1e9

    follower = power["follower_p"] + power["follower_n"]
    return {
        "hr_noise_1k_nv": referred(summed - power["ring"]),
        "hr_noise_gate_nv": referred(gate),
        "hr_noise_follower_nv": referred(follower - gate),
        "hr_noise_pseudores_nv": referred(power["pseudores"]),
        "hr_noise_rsil_nv": referred(power["rsil_p"] + power["rsil_n"]),
        "hr_noise_rsil_thermal_nv": referred(rsil_thermal),
        "hr_noise_ring_held_nv": referred(power["ring"]),
        "hr_noise_gain": gain,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", nargs="?", help="default: $SIGNOFF_DIR/noise.raw")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise.raw")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if not netlist:
            raise NoiseError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        core_groups = classify(read_subckt(netlist))
        names, values = read_raw(raw)
        result = figures(names, values, core_groups)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
