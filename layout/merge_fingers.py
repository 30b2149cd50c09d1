"""Merge the parallel devices of a flat Magic extraction into one instance each."""
import argparse
import re
import sys
from pathlib import Path

JUNCTION = ("ad", "pd", "as", "ps")
MULTIPLIERS = ("m", "mult")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)

# ngspice passes m into a nested subcircuit only when that inner one is itself instantiated with m
# somewhere, and the kit's resistors nest one, so parallel resistors stay separate instances
UNMERGED = re.compile(r"__res_", re.IGNORECASE)

# extended-drain devices, whose drain and source can't be exchanged
ASYMMETRIC = re.compile(r"_20v0", re.IGNORECASE)


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value, scale = match.groups()
    return float(value) * SCALES.get((scale or "").lower(), 1.0)


def read_lines(path):
    """Lines with their continuations joined, and blank lines and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    lines = []
    for index, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{index}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((index, line))
    return lines


def subckt_ports(path, name):
    for _, line in read_lines(path):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise NetlistError(f"{path}: no .subckt {name}")


def parse_device(where, line):
    fields = line.split()
    split = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
    if split < 4:
        raise NetlistError(f"{where}: cannot read instance: {line}")
    name, nodes, model = fields[0], fields[1:split - 1], fields[split - 1]

    params = {}
    for field in fields[split:]:
        key, _, value = field.partition("=")
        key = key.lower()
        if not key or not value or key in params:
            raise NetlistError(f"{where}: cannot read parameter '{field}'")
        if key in MULTIPLIERS:
            raise NetlistError(f"{where}: {name} is already multiplied")
        if number(value) is None:
            raise NetlistError(f"{where}: {name} has {key}={value}, not a number")
        params[key] = value

    mos = any(key in params for key in JUNCTION)
    if mos:
        missing = [key for key in JUNCTION if key not in params]
        if missing:
            raise NetlistError(f"{where}: {name} has no {', '.join(missing)}")
        if len(nodes) != 4:
            raise NetlistError(f"{where}: {name} has {len(nodes)} terminals, a MOS has 4")
    return {"name": name, "nodes": nodes, "model": model, "params": params, "mos": mos}


def group_key(device):
    """Devices with equal keys are in parallel and of one size."""
    model, nodes = device["model"], device["nodes"]
    if UNMERGED.search(model):
        return (device["name"],)
    sizes = tuple(sorted((key, number(value)) for key, value in device["params"].items() if key not in JUNCTION))
    if device["mos"] and not ASYMMETRIC.search(model):
        drain, gate, source, body = nodes
        return (model, gate, body, tuple(sorted((drain, source))), sizes)
    return (model, tuple(nodes), sizes)


# m=N multiplies the instance, and mult=N sets the kit's mismatch term, which goes as
# 1 / sqrt(l * w * mult) and would stay at one finger's spread under m alone. Magic shares a
# strip's junction between the fingers on it unevenly, so each net's junction is summed over
# the fingers and then shared out evenly.
def merge(devices):
    first = devices[0]
    count = len(devices)
    params = dict(first["params"])

    if first["mos"]:
        drain = first["nodes"][0]
        totals = dict.fromkeys(JUNCTION, 0.0)
        for device in devices:
            values = {key: number(device["params"][key]) for key in JUNCTION}
            if device["nodes"][0] != drain:
                values = {"ad": values["as"], "pd": values["ps"], "as": values["ad"], "ps": values["pd"]}
            for key in JUNCTION:
                totals[key] += values[key]
        params.update((key, f"{totals[key] / count:.9g}") for key in JUNCTION)

    if count > 1:
        params.update(m=str(count), mult=str(count))
    fields = [first["name"], *first["nodes"], first["model"]]
    return " ".join(fields + [f"{key}={value}" for key, value in params.items()])


def merge_netlist(fingers_path, schematic_path, keep=()):
    header = None
    ended = False
    groups, capacitors, nodes = {}, [], set()
    for index, line in read_lines(fingers_path):
        where = f"{fingers_path}:{index}"
        word = line.split()[0].lower()
        if ended:
            raise NetlistError(f"{where}: line after .ends: {line}")
        if word == ".subckt":
            if header is not None:
                raise NetlistError(f"{where}: a second .subckt")
            header = line.split()
        elif header is None:
            raise NetlistError(f"{where}: line outside the subcircuit: {line}")
        elif word == ".ends":
            ended = True
        elif word.startswith("x"):
            device = parse_device(where, line)
            nodes.update(device["nodes"])
            groups.setdefault(group_key(device), []).append(device)
        elif word.startswith("c"):
            fields = line.split()
            farads = number(fields[3]) if len(fields) == 4 else None
            if farads is None:
                raise NetlistError(f"{where}: cannot read capacitor: {line}")
            if fields[1] != fields[2] and farads != 0:
                capacitors.append((*sorted(fields[1:3]), farads))
        else:
            raise NetlistError(f"{where}: unexpected line: {line}")
    if header is None:
        raise NetlistError(f"{fingers_path}: no .subckt")
    if not ended:
        raise NetlistError(f"{fingers_path}: no .ends")
    if not groups:
        raise NetlistError(f"{fingers_path}: no devices")

    # the schematic's name and port order
    cell = Path(schematic_path).stem
    ports = subckt_ports(schematic_path, cell)
    extracted = header[2:]
    if sorted(extracted) != sorted(ports):
        raise NetlistError(f"{fingers_path}: ports {' '.join(extracted)} differ from the schematic's {' '.join(ports)}")
    missing = [name for name in keep if name not in nodes]
    if missing:
        raise NetlistError(f"{fingers_path}: no net {', '.join(missing)}")

    body = [merge(group) for group in groups.values()]
    body += [f"C{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(sorted(capacitors))]

    # ngspice needs a DC path from metal that only capacitors touch
    loose = {node for a, b, _ in capacitors for node in (a, b)} - nodes - set(ports) - {"0"}
    body += [f"Rfloat{index} {node} 0 1e15" for index, node in enumerate(sorted(loose))]

    devices = sum(len(group) for group in groups.values())
    fingers = sum(len(group) for group in groups.values() if group[0]["mos"])
    instances = sum(1 for group in groups.values() if group[0]["mos"])
    title = (f"* {cell}, flat Magic extraction, {devices} devices in {len(groups)} instances"
             f" ({fingers} MOS fingers in {instances})")
    return "\n".join([title, f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fingers", help="flat extraction, one device a finger")
    parser.add_argument("schematic", help="schematic whose .subckt of the file's name gives the ports' order")
    parser.add_argument("output")
    parser.add_argument("--keep", nargs="*", default=[], help="inner nets that must keep their names")
    args = parser.parse_args(argv)
    try:
        text = merge_netlist(args.fingers, args.schematic, args.keep)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(text.splitlines()[0][2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
