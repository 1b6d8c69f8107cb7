"""Electrical table of the datasheet, from sign-off configurations and the values of their runs."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout", "configured"}
TYPICAL = "tt"
COLUMNS = ["Row", "Limit", "Minimum", "Typical", "Maximum", "Unit", "Source", "Worst at"]
DRAWN_NAMES = {"tia_core": "core"}  # drawn cells as the datasheet names them


class DatasheetError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not a readable configuration ({error})") from None


def read_config(path, root):
    """The configuration with its included files added, the included rows first."""
    own = read_toml(path)
    includes = own.pop("include", [])
    merged = {}
    for part in [read_config(root / name, root) for name in ([includes] if isinstance(includes, str) else includes)] + [own]:
        for key, value in part.items():
            if isinstance(value, list):
                merged[key] = merged.get(key, []) + value
            elif isinstance(value, dict):
                merged[key] = {**merged.get(key, {}), **value}
            else:
                merged[key] = value
    return merged


def source_of(config, figure):
    """Model, schematic or extracted, from what the row's bench simulates in this configuration."""
    library = config.get("library", {})
    cells = library.get("cells", [])
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    if "layout" in library:
        drawn |= set(cells)
    bench_name = figure.partition(".")[0]
    if bench_name == "model":
        return "model"

    # a deck is given every library cell, a command only the cells that it names
    bench = next((bench for bench in config.get("bench", []) if bench.get("name") == bench_name), {})
    held = cells if "deck" in bench else bench.get("cell", [])
    held = [held] if isinstance(held, str) else held
    extracted = [DRAWN_NAMES.get(cell, cell) for cell in held if cell in drawn]
    schematic = [cell for cell in held if cell not in drawn]
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(extracted) + (f"; {', '.join(schematic)} schematic" if schematic else "")


def corner_of(where):
    return re.match(r"[^\s,]*", where)[0]


def read_values(path, config):
    """(value, where) pairs of every row, checked against the configuration's rows, units and corners."""
    units = {row["name"]: row.get("unit", "") for row in config["spec"]}
    corners = {corner["name"] for corner in config.get("corner", [])}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the values ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: the values are not text") from None

    # skip comment lines ahead of the header, which only the test cases carry
    start = next((index for index, line in enumerate(lines) if not line.startswith("#")), len(lines))
    if start == len(lines) or next(csv.reader([lines[start]])) != HEADER:
        raise DatasheetError(f"{path}: the values do not start with the header {','.join(HEADER)}")

    values = {}
    for number, line in enumerate(lines[start + 1:], start + 2):
        fields = next(csv.reader([line]), [])
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(HEADER)} fields, got {len(fields)}: {line}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: the value {text!r} is not a finite number")
        if name not in units:
            raise DatasheetError(f"{path}:{number}: the configuration has no row {name}")
        if unit != units[name]:
            raise DatasheetError(f"{path}:{number}: row {name} is in {units[name]!r}, the values say {unit!r}")
        if corner_of(where) not in corners:
            raise DatasheetError(f"{path}:{number}: no corner of the configuration in {where!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: unknown netlist {netlist!r}")
        values.setdefault(name, []).append((value, where))
    if not values:
        raise DatasheetError(f"{path}: the values file holds no value")
    return values


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}" if high is not None else "none"


def table_row(row, found, source):
    low, high = row.get("min"), row.get("max")
    name = f"``{row['name']}``" + " (stretch)" * bool(row.get("stretch"))
    if not found:
        return [name, limit_text(low, high), "not measured", "not measured", "not measured", row.get("unit", ""), source, "not measured"]

    def margin(value):
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)

    numbers = [value for value, _ in found]
    typical = sorted({f"{value:.5g}" for value, where in found if corner_of(where) == TYPICAL}, key=float)
    typical_text = " to ".join([typical[0], typical[-1]] if len(typical) > 1 else typical) or f"not run at {TYPICAL}"
    worst = min(found, key=lambda pair: margin(pair[0]))[1] if low is not None or high is not None else "no limit"
    return [name, limit_text(low, high), f"{min(numbers):.5g}", typical_text, f"{max(numbers):.5g}", row.get("unit", ""), source, worst]


def list_table(title, rows, header=COLUMNS):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        # a cell of punctuation alone (a unit of %) would read as a section line
        cells = ["\\" + cell if re.fullmatch(r"[^\w\s]+", cell) else cell for cell in cells]
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def electrical_rows(config_path, values_path, root=Path(".")):
    """Cells of the table's rows for one configuration and the values of its run."""
    config = read_config(Path(config_path), Path(root))
    if not config.get("spec"):
        raise DatasheetError(f"{config_path}: the configuration has no [[spec]] rows")
    values = read_values(values_path, config)
    return [table_row(row, values.get(row["name"], []), source_of(config, row.get("figure", ""))) for row in config["spec"]]


def datasheet(runs, root=Path(".")):
    """RST text for (configuration, values) path pairs."""
    tables = [list_table(f"Sign-off run of {config_path} (values from {values_path})", electrical_rows(config_path, values_path, root))
              for config_path, values_path in runs]
    comment = (".. Generated by python3 -m borlume.datasheet from the sign-off run's values. Do not edit by hand.\n"
               + "".join(f"   {config_path}: {values_path}\n" for config_path, values_path in runs))
    return comment + "\n" + "\n".join(tables)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m borlume.datasheet", description=__doc__)
    parser.add_argument("output", help="RST file to write")
    parser.add_argument("runs", nargs="+", metavar="CONFIG[:VALUES]",
                        help="sign-off configuration and its run's values.csv (default build/signoff/NAME/spec/values.csv)")
    args = parser.parse_args(argv)
    runs = [tuple(run.split(":", 1)) if ":" in run else (run, f"build/signoff/{Path(run).stem}/spec/values.csv") for run in args.runs]
    return write(args.output, lambda: datasheet(runs), "datasheet")


def write(output, make_text, program):
    """Write the generated text, or nothing when it cannot be made."""
    try:
        text = make_text()
    except DatasheetError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
