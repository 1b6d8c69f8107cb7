"""Drain headroom, Vds less Vdsat, of the signal path and its bias at every corner.

The headroom bench prints vds_<path> and vdsat_<path> for each device from one
operating point on the schematic, in the dark and under steady light on the
selected pixel. Each device in DEVICES is judged at the points where it is
meant to be on (JUDGED), and its worst margin is kept. A device in AWAY runs in
triode or off on purpose and is listed apart with its reason. A device that the
bench printed and no table names, or one that a table names and a run did not
print, is an error.
"""

import argparse
import re
import sys
from pathlib import Path

SHORT_MV = 50.0


class HeadroomError(ValueError):
    pass


def units(prefix, count):
    return [f"{prefix}{index}" for index in range(1, count + 1)]


def block(path, polarity, role, names):
    return {f"{path}.{name}": (role, polarity) for name in names}


DEVICES = {
    # tia core
    **block("xtia", "n", "stage 1 gain", ["xng1"]),
    **block("xtia", "p", "stage 1 gain", ["xpg1"]),
    **block("xtia", "n", "stage 1 load", ["xnl1"]),
    **block("xtia", "p", "stage 1 load", ["xpl1"]),
    **block("xtia", "n", "stage 2 gain", ["xng2"]),
    **block("xtia", "p", "stage 2 gain", ["xpg2"]),
    **block("xtia", "n", "stage 2 load", ["xnl2"]),
    **block("xtia", "p", "stage 2 load", ["xpl2"]),
    **block("xtia", "n", "stage 3 gain", ["xng3"]),
    **block("xtia", "p", "stage 3 gain", ["xpg3"]),
    **block("xtia", "n", "stage 3 load", ["xnl3"]),
    **block("xtia", "p", "stage 3 load", ["xpl3"]),
    **block("xtia", "n", "vref replica", ["xnref"]),
    **block("xtia", "p", "vref replica", ["xpref"]),
    **block("xtia", "n", "vpb regulator tail", ["xntl"]),
    **block("xtia", "n", "vpb regulator pair", ["xnfb", "xnrf"]),
    **block("xtia", "p", "vpb regulator load", ["xpda", "xpga"]),
    **block("xtia", "p", "vpb pass device", ["xpps"]),
    **block("xtia", "n", "vpb sink", ["xnsk"]),
    # limiter
    **block("xlim", "p", "stage 1 bias diode", ["xmb1"]),
    **block("xlim", "p", "stage 1 tail", ["xmt1"]),
    **block("xlim", "p", "stage 1 pair", ["xm1a", "xm1b"]),
    **block("xlim", "n", "stage 1 load diode", ["xmd1"]),
    **block("xlim", "p", "stage 1 load diode", ["xmd2"]),
    **block("xlim", "n", "stage 2 bias diode", ["xmb2"]),
    **block("xlim", "n", "stage 2 tail", ["xmt2"]),
    **block("xlim", "n", "stage 2 pair", ["xm2a", "xm2b"]),
    **block("xlim", "n", "output stage tail", ["xmt4"]),
    **block("xlim", "n", "output stage pair", ["xm4a", "xm4b"]),
    **block("xlim", "n", "output diode tail", ["xmtd"]),
    **block("xlim", "n", "output diodes", ["xmda", "xmdb"]),
    **block("xlim", "n", "section feedback tail", ["xmtf"]),
    **block("xlim", "n", "section feedback pair", ["xmfa", "xmfb"]),
    **block("xlim", "p", "section return source", ["xmsa", "xmsb"]),
    # offset loop
    **block("xos", "n", "bias diode", ["xmd"]),
    **block("xos", "n", "tail", ["xmt"]),
    **block("xos", "n", "feed", ["xmf"]),
    **block("xos", "p", "feed diode", ["xmp"]),
    **block("xos", "n", "pair", ["xm1", "xm2"]),
    **block("xos", "p", "return source", ["xmrp", "xmrn"]),
    # bias mirrors
    **block("xbias", "n", "reference diode", units("xn_ref", 5)),
    **block("xbias", "n", "limiter stage 1 sink", units("xn_lim1_", 5)),
    **block("xbias", "n", "pmos diode feed", units("xn_feed", 5)),
    **block("xbias", "n", "canceller bias sink", ["xn_dc"]),
    **block("xbias", "p", "pmos diode", units("xp_ref", 5)),
    **block("xbias", "p", "limiter stage 2 source", units("xp_lim2_", 5)),
    **block("xbias", "p", "offset loop source", units("xp_os", 5)),
    # steady-light canceller
    **block("xdc", "p", "bias diode", ["xpb"]),
    **block("xdc", "p", "bias feed", ["xpf"]),
    **block("xdc", "n", "sink diode", ["xnb"]),
    **block("xdc", "n", "integrator tail reference", ["xnt"]),
    **block("xdc", "p", "integrator tail diode", ["xpt"]),
    **block("xdc", "p", "cascode bias feed", ["xpcb"]),
    **block("xdc", "n", "cascode bias diodes", ["xnc1", "xnc2"]),
    **block("xdc", "p", "integrator tail", ["xt"]),
    **block("xdc", "p", "integrator pair", ["xm1", "xm2"]),
    **block("xdc", "n", "integrator mirror", ["xn1a", "xn1b", "xn2a", "xn2b", "xn1o", "xn2o"]),
    **block("xdc", "n", "integrator cascode", ["xn2c"]),
    **block("xdc", "p", "integrator mirror", ["xpm", "xpo"]),
    **block("xdc", "n", "source dead-band sink", units("xz", 10) + ["xzc"]),
    **block("xdc", "p", "source unit", units("xp", 10)),
    **block("xdc", "p", "monitor source unit", ["xpc"]),
    **block("xdc.xam", "n", "regulation amplifier tail", ["xt"]),
    **block("xdc.xam", "n", "regulation amplifier pair", ["xa1", "xa2"]),
    **block("xdc.xam", "p", "regulation amplifier load", ["xl1", "xl2", "xl1o"]),
    **block("xdc.xam", "n", "regulation amplifier mirror", ["xnm", "xno"]),
    **block("xdc.xam", "p", "regulation amplifier pull-up", ["xl2oa", "xl2ob"]),
    **block("xdc.xac", "n", "monitor amplifier tail", ["xt"]),
    **block("xdc.xac", "n", "monitor amplifier pair", ["xa1", "xa2"]),
    **block("xdc.xac", "p", "monitor amplifier load", ["xl1", "xl2", "xl1o"]),
    **block("xdc.xac", "n", "monitor amplifier mirror", ["xnm", "xno"]),
    **block("xdc.xac", "p", "monitor amplifier pull-up", ["xl2oa", "xl2ob"]),
}

# where each canceller device is judged, every other device counts in the dark only
EVERY = "dark and lit"
LIT = "lit"
INTEGRATOR = "lit, dark unless railed"

INTEGRATOR_DEVICES = ["xt", "xm1", "xm2", "xn1a", "xn1b", "xn2a", "xn2b", "xn1o", "xn2o", "xn2c", "xpm", "xpo"]
JUDGED = {
    **{f"xdc.{name}": EVERY for name in ["xpb", "xpf", "xnb", "xnt", "xpt", "xpcb", "xnc1", "xnc2"]},
    **{f"xdc.{name}": EVERY for name in units("xz", 10) + ["xzc"]},
    **{f"xdc.{name}": INTEGRATOR for name in INTEGRATOR_DEVICES},
    **{f"xdc.{name}": LIT for name in units("xp", 10) + ["xpc"]},
    **{path: LIT for path in DEVICES if path.startswith(("xdc.xam.", "xdc.xac."))},
    **{f"xdc.{name}": EVERY for name in ["xsh1", "xsh2", "xsh3"]},
}

# In the dark the source sits in the dead band and the loop is open, so the integrator
# rests at its upper stop. The regulation amplifier's pull-up out of saturation (gate at
# vdd) marks that state, and the integrator's dark point is then left out.
RAILED_PROBE = "xdc.xam.xl2oa"

# every device here is printed by the bench but runs in triode or off on purpose
AWAY = {
    "xtia.xfoot": ("n", "power-down footer, a closed switch"),
    "xlim.xsw": ("p", "switch in triode that stops the stage 2 supply-tracking current at power-down"),
    "xdc.xsh1": ("p", "hold, off while the block runs"),
    "xdc.xsh2": ("p", "hold, off while the block runs"),
    "xdc.xsh3": ("p", "hold, off while the block runs"),
}

LINE = re.compile(r"^(vds|vdsat)_(\w+) = ?(.*)$")


def label(path):
    return path.replace(".", "_")


def read_log(path):
    """Vds and Vdsat of every device that one run printed, keyed by the printed label."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"no run log {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        quantity, name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise HeadroomError(f"{path}:{number}: not a number: {line.strip()}") from None
        values.setdefault(name, {})[quantity] = value
    if not values:
        raise HeadroomError(f"{path}: no vds or vdsat printed, the run failed")
    return values


def margin_mv(polarity, vds, vdsat):
    """Vds less Vdsat in mV, in the device's own polarity.

    ngspice gives both positive for a saturated device of either polarity. A
    PMOS given with the terminal sign (both negative) is turned round first,
    and the sign of Vdsat tells the two apart.
    """
    if polarity == "p" and vdsat < 0:
        vds, vdsat = -vds, -vdsat
    if vdsat <= 0:
        raise HeadroomError(f"vdsat {vdsat} has the wrong sign for polarity {polarity}")
    return 1000.0 * (vds - vdsat)


def point(corner, steady=None):
    """Name of one operating point: the corner, with the steady light when there is some."""
    return corner if steady is None else f"{corner} at {steady}"


def corner_of(name):
    return name.partition(" at ")[0]


def is_dark(name):
    return " at " not in name


def railed_corners(runs, polarity, probe):
    """Corners whose dark point shows the probe device out of saturation."""
    railed = set()
    for name, values in runs.items():
        printed = values.get(label(probe), {})
        if is_dark(name) and "vds" in printed and "vdsat" in printed:
            if margin_mv(polarity, printed["vds"], printed["vdsat"]) < 0:
                railed.add(name)
    return railed


def margins(runs, devices=DEVICES, away=AWAY, judged=JUDGED, probe=RAILED_PROBE):
    """Each device's margin at each point where it is judged, from {point: printed values}.

    A device's class in judged says where it counts: in the dark only (the default),
    at every point, at the lit points, or as the integrator, at the lit points and at a
    dark point whose corner is not railed.
    """
    known = {label(path): path for path in list(devices) + list(away)}
    table = {path: {} for path in known.values()}
    railed = set()
    if probe in devices:
        railed = railed_corners(runs, devices[probe][1], probe)
    for name, values in runs.items():
        unknown = sorted(set(values) - set(known))
        if unknown:
            raise HeadroomError(f"{name}: printed but in no table: {', '.join(unknown)}")
        for key, path in known.items():
            printed = values.get(key, {})
            if "vds" not in printed or "vdsat" not in printed:
                raise HeadroomError(f"{name}: {path} has no vds or vdsat")
            where = judged.get(path)
            if where is None and not is_dark(name):
                continue
            if where == LIT and is_dark(name):
                continue
            if where == INTEGRATOR and name in railed:
                continue
            polarity = devices[path][1] if path in devices else away[path][0]
            table[path][name] = (margin_mv(polarity, printed["vds"], printed["vdsat"]),
                                 printed["vds"], printed["vdsat"])
    return table


def worst(per_point):
    if not per_point:
        raise HeadroomError("no operating point to judge a device at")
    name = min(per_point, key=lambda key: per_point[key][0])
    return name, per_point[name]


def conditions(path, judged=JUDGED):
    return judged.get(path, "dark")


def report(table, devices=DEVICES, away=AWAY, judged=JUDGED):
    """The table as text, and the smallest margin with its device and point."""
    lines = [f"{'device':18s} {'role':30s} {'judged':24s} {'margin mV':>10s} {'vds mV':>8s} {'vdsat mV':>9s}  point"]
    smallest = None
    for path in devices:
        name, (margin, vds, vdsat) = worst(table[path])
        flag = "  short" if margin < SHORT_MV else ""
        lines.append(f"{path:18s} {devices[path][0]:30s} {conditions(path, judged):24s} {margin:10.1f} "
                     f"{1000 * abs(vds):8.1f} {1000 * abs(vdsat):9.1f}  {name}{flag}")
        if smallest is None or margin < smallest[0]:
            smallest = (margin, path, name)
    lines += ["", "in triode or off on purpose", f"{'device':18s} {'margin mV':>10s}  point  reason"]
    for path, (_, reason) in away.items():
        name, (margin, _, _) = worst(table[path])
        lines.append(f"{path:18s} {margin:10.1f}  {name}  {reason}")

    integrator = [path for path in devices if conditions(path, judged) == INTEGRATOR]
    if integrator:
        dark = sorted({corner_of(name) for path in integrator for name in table[path] if is_dark(name)})
        lines += ["", f"integrator judged in the dark at: {', '.join(dark) or 'none'}",
                  "at the other corners the loop is open in the dark and the integrator rests at its upper stop"]

    short = sum(1 for path in devices if worst(table[path])[1][0] < SHORT_MV)
    margin, path, name = smallest
    lines += ["", f"devices under {SHORT_MV:g} mV: {short}",
              f"min_margin_mv = {margin:.1f}", f"min_margin_device = {path} at {name}"]
    return "\n".join(lines) + "\n"


def collect(run_arguments, lit_arguments=()):
    """{point: printed values} from (run folder, corners) pairs in the dark and
    (run folder, corners, steady levels) triples under steady light, all comma-separated."""
    runs = {}
    for folder, corners in run_arguments:
        for corner in corners.split(","):
            runs[point(corner)] = read_log(Path(folder) / "spec" / "headroom" / corner / "run.log")
    for folder, corners, levels in lit_arguments:
        for corner in corners.split(","):
            for steady in levels.split(","):
                log = Path(folder) / "spec" / "headroom" / f"{corner}_steady_{steady}" / "run.log"
                runs[point(corner, steady)] = read_log(log)
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m borlume.headroom", description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("FOLDER", "CORNERS"),
                        help="a signoff sim --out folder of the headroom bench in the dark and its corners")
    parser.add_argument("--lit", nargs=3, action="append", default=[], metavar=("FOLDER", "CORNERS", "LEVELS"),
                        help="a folder of the same bench run with --at steady=LEVELS, its corners and levels")
    parser.add_argument("--out", help="text file for the table")
    parser.add_argument("--label", default="", help="line that names the run")
    args = parser.parse_args(argv)
    try:
        text = report(margins(collect(args.run, args.lit)))
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    if args.label:
        text = args.label + "\n\n" + text
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
