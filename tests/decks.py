"""Running a bench deck of the project in ngspice outside signoff, around a stand-in receiver."""

import re
import subprocess


def run_deck(folder, name, timeout=300):
    """Figures printed as 'name = value', and the whole output."""
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    printed = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return printed, result.stdout + result.stderr


def run_bench(folder, bench, standin, edit=None, timeout=300):
    """The bench with the receiver and harness swapped for a stand-in and the supply fixed at 1.8 V."""
    (folder / "standin.spice").write_text(standin)
    (folder / "empty.spice").write_text("* nothing\n")
    deck = bench.read_text()
    deck = deck.replace("$ROOT/spice/borlume.spice", "empty.spice")
    deck = deck.replace("$ROOT/benches/harness.spice", "standin.spice")
    deck = deck.replace(".include $ROOT/benches/well_diodes.control\n", "")
    deck = deck.replace("{vdd}", "1.8")
    if edit:
        deck = edit(deck)
    (folder / bench.name).write_text(deck)
    return run_deck(folder, bench.name, timeout)
