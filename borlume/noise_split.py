"""Input-referred noise of the receiver split by source, from ngspice's per-device noise totals or spectra."""

import argparse
import math
import re
from collections import Counter, defaultdict, namedtuple
from dataclasses import dataclass, field

import numpy as np

# per-generator entries of bsim4, resistors and diodes, printed beside each device's total
GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal"}
SUPPLIES = {"vdd", "vss", "0"}
NODES = dict.fromkeys("rcldvibfh", 2) | dict.fromkeys("eg", 4) | dict.fromkeys("qj", 3) | {"m": 4, "k": 0}
PRIMITIVES = {"r": "res", "c": "cap", "l": "inductor", "d": "diode"}

Instance = namedtuple("Instance", "name nodes cell params")
Cell = namedtuple("Cell", "name ports instances")


@dataclass
class Group:
    block: str
    path: str
    kind: str
    nets: tuple
    fingers: int = 0
    power: float = 0.0
    share: float = 0.0
    members: set = field(default_factory=set)

    @property
    def label(self):
        return f"{self.block or 'top'} {self.kind} {'-'.join(self.nets) or 'supplies'}"


def read_noise(text):
    """Total input noise and each device's part of it, in A rms, from `print all` in plot noise2."""
    total, entries = None, {}
    for line in filter(str.strip, text.splitlines()):
        match = re.fullmatch(r"\s*([io]noise_total(?:[._](\S+))?)\s*=\s*(\d+\.?\d*(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise ValueError(f"not a noise total: {line.strip()!r}")
        if match[1] == "inoise_total":
            total = float(match[3])
        elif match[1].startswith("inoise"):
            entries[match[2]] = float(match[3])
    if total is None:
        raise ValueError("no inoise_total in the noise print")
    return device_totals(total, entries)


def read_spectra(vectors):
    """Total input noise and each device's part of it, in A rms, from the spectra of plot noise1.

    ngspice integrates each device's density as a power law between points, which overflows
    into nan where a density falls steeply, as into a notch of that device's transfer. The
    spectra are therefore integrated here, with the trapezoid rule on their own grid."""
    try:
        frequency, inoise, onoise = (np.real(np.asarray(vectors[name], dtype=complex))
                                     for name in ("frequency", "inoise_spectrum", "onoise_spectrum"))
    except KeyError as error:
        raise ValueError(f"no {error.args[0]} in the noise spectra") from None
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise spectra have no rising frequency grid")
    for name, values in (("inoise_spectrum", inoise), ("onoise_spectrum", onoise)):
        if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"{name} is not a positive density on the frequency grid")
    gain = (onoise / inoise) ** 2

    entries = {}
    for name, values in vectors.items():
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            continue
        match = re.fullmatch(r"onoise[._](\S+)", name)
        values = np.real(np.asarray(values, dtype=complex))
        if not match or values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"not a device noise spectrum: {name}")
        entries[match[1]] = math.sqrt(np.trapezoid(values ** 2 / gain, frequency))
    total = math.sqrt(np.trapezoid(inoise ** 2, frequency))
    return device_totals(total, entries)


def device_totals(total, entries):
    """The devices among the entries, checked against the total."""
    # a generator entry is a device's name plus one of the known suffixes
    devices = {name: value for name, value in entries.items()
               if not any(name[:-len(suffix) - 1] in entries and name[-len(suffix) - 1:] in ("." + suffix, "_" + suffix)
                          for suffix in GENERATORS)}
    if not devices:
        raise ValueError("no per-device noise in the noise print")
    squares = sum(value ** 2 for value in devices.values())
    if abs(squares / total ** 2 - 1) > 0.01:
        raise ValueError(f"devices add to {squares ** 0.5:.4g} A rms against a total of {total:.4g}")
    return total, devices


def read_netlist(text):
    """Subcircuits by name and the lines outside them under "", from text with no title line. Kit devices are leaves."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells = {"": Cell("", [], {})}
    cell, control = cells[""], False
    for line in lines:
        line = re.sub(r"\{[^}]*\}", lambda match: match[0].replace(" ", ""), re.sub(r"\s*=\s*", "=", line))
        words = line.split()
        plain = [word for word in words if "=" not in word and not word.endswith(":")]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif words[0] == ".subckt" and not control:
            cell = cells[plain[1]] = Cell(plain[1], plain[2:], {})
        elif words[0] == ".ends" and not control:
            cell = cells[""]
        elif control or words[0].startswith("."):
            continue
        elif words[0][0] == "x":
            cell.instances[words[0]] = Instance(words[0], plain[1:-1], plain[-1], params)
        elif words[0][0] in NODES:
            count = NODES[words[0][0]]
            model = plain[count + 1] if words[0][0] in "mdqj" else None
            cell.instances[words[0]] = Instance(words[0], plain[1:count + 1], model, params)
        else:
            raise ValueError(f"unparsed netlist line: {line!r}")
    return cells


def kind(instance):
    for word in ("nfet", "pfet", "res", "cap", "diode"):
        if word in (instance.cell or ""):
            return word
    return PRIMITIVES.get(instance.name[0], instance.cell or instance.name[0])


def chains(cell, cells, labels=()):
    """End nets of each resistor's series chain, joined at unlabelled inner nets that exactly two resistor ends meet."""
    resistors = [one for one in cell.instances.values() if kind(one) == "res" and one.cell not in cells]

    # plain capacitors are wiring parasitics and do not stop a chain
    uses = Counter(net for one in cell.instances.values() if one.cell or one.name[0] != "c" for net in one.nodes)
    ends = Counter(net for one in resistors for net in one.nodes[:2])
    joints = {net for net, count in ends.items()
              if count == 2 and uses[net] == 2 and net not in cell.ports and net not in labels}

    chain = {one.name: {one.name} for one in resistors}
    for net in joints:
        first, second = (one.name for one in resistors for end in one.nodes[:2] if end == net)
        joined = chain[first] | chain[second]
        for name in joined:
            chain[name] = joined
    reached = defaultdict(set)
    for one in resistors:
        reached[frozenset(chain[one.name])] |= {net for net in one.nodes[:2] if net not in joints} | set(one.nodes[2:])
    return {one.name: sorted(reached[frozenset(chain[one.name])]) for one in resistors}


def locate(device, cells, blocks=()):
    """Block cell and path, own cell, instance and instance path of an ngspice device name, and its nets' block names.

    The block is the innermost cell on the path that blocks lists, or else the device's own cell.
    Inner nets of a cell below the block carry that cell's instance path."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    cell, path, block, names, scope = cells[""], [], None, {}, ""
    for part in parts:
        instance = cell.instances.get(part)
        if instance is None:
            raise KeyError(f"{device}: no instance {part} in {cell.name or 'the top level'}")
        if instance.cell not in cells:
            where = ".".join(path + [part])
            if block is None:
                return cell.name, ".".join(path), cell, instance, where, lambda net: net
            return *block, cell, instance, where, lambda net: names.get(net, scope + net)
        child = cells[instance.cell]
        if len(child.ports) != len(instance.nodes):
            raise ValueError(f"{device}: {part} has {len(instance.nodes)} nodes for {len(child.ports)} ports")
        path.append(part)
        if child.name in blocks:
            block, names, scope = (child.name, ".".join(path)), {}, ""
        elif block:
            names = {port: names.get(net, scope + net) for port, net in zip(child.ports, instance.nodes)}
            scope += part + "."
        cell = child
    raise KeyError(f"{device} ends at a subcircuit, not a device")


def split(devices, cells, blocks=(), labels=()):
    """Groups of devices that share block, kind and reached nets, largest noise power first."""
    ends = {name: chains(cell, cells, labels) for name, cell in cells.items()}
    groups = {}
    for device, rms in devices.items():
        block, path, cell, instance, where, rename = locate(device, cells, blocks)
        nets = sorted({rename(net) for net in ends[cell.name].get(instance.name, instance.nodes)} - SUPPLIES)
        if kind(instance) in ("nfet", "pfet") and rename(instance.nodes[1]) in nets:
            nets.insert(0, nets.pop(nets.index(rename(instance.nodes[1]))))
        key = (path, kind(instance), frozenset(nets))
        group = groups.setdefault(key, Group(block, path, kind(instance), tuple(nets)))
        group.power += rms ** 2

        # a kit resistor prints its body and its heads apart, so count each instance once
        if where not in group.members:
            group.members.add(where)
            group.fingers += int(float(instance.params.get("nf", 1)) * float(instance.params.get("m", 1)))

    power = sum(group.power for group in groups.values())
    for group in groups.values():
        group.share = group.power / power
    return sorted(groups.values(), key=lambda group: -group.power)


def main():
    parser = argparse.ArgumentParser(description="input noise of the receiver split by source")
    parser.add_argument("noise", help="text of print all in plot noise2")
    parser.add_argument("netlists", nargs="+", help="deck without its title line, and cell netlists")
    parser.add_argument("--blocks", default="", help="cells that each make one block, comma-separated")
    arguments = parser.parse_args()
    total, devices = read_noise(open(arguments.noise).read())
    cells = read_netlist("\n".join(open(name).read() for name in arguments.netlists))
    print(f"input noise {total * 1e9:.2f} nA rms")
    for group in split(devices, cells, set(filter(None, arguments.blocks.split(",")))):
        print(f"{group.share * 100:6.2f} % {group.fingers:4d}  {group.label}")


if __name__ == "__main__":
    main()
