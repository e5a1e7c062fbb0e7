"""Check an IBIS file read by ecdtools against the dump of kopje::ibis::read (tests/ibis_dump.tcl)."""

import argparse
import json
import sys
from importlib import metadata

PARSER = "ecdtools"
PARSER_VERSION = "0.7.0"
RELATIVE = 1e-6
ABSOLUTE = 1e-15

# dump key, ecdtools attribute, IBIS keyword
TABLES = (
    ("Pulldown", "pulldown", "Pulldown"),
    ("Pullup", "pullup", "Pullup"),
    ("GND_clamp", "gnd_clamp", "GND Clamp"),
    ("POWER_clamp", "power_clamp", "POWER Clamp"),
)
COLUMNS = ("typ", "min", "max")


class Failure(Exception):
    pass


def load_parser():
    try:
        version = metadata.version(PARSER)
    except metadata.PackageNotFoundError:
        raise Failure(f"{PARSER} is not installed (pip install {PARSER}=={PARSER_VERSION})")
    # The crosswise [Temperature Range] columns below come from this
    # release's source, so another release must be checked before the pin moves.
    if version != PARSER_VERSION:
        raise Failure(f"{PARSER} {version} is installed, and this check takes {PARSER_VERSION} only")
    from ecdtools import ibis
    return ibis


# dump

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check_figures(where, values, count, volts_first=False):
    if not isinstance(values, list) or len(values) != count:
        raise Failure(f"{where} is not a list of {count} figures")
    for index, value in enumerate(values):
        if value is None and not (volts_first and index == 0):
            continue
        if not is_number(value):
            raise Failure(f"{where} holds {value!r}, which is not a number")


def reject_constant(name):
    raise ValueError(f"{name} is not a JSON number")


def read_dump(path):
    try:
        with open(path, encoding="ascii") as stream:
            dump = json.load(stream, parse_constant=reject_constant)
    except OSError as error:
        raise Failure(f"{path}: cannot be read ({error.strerror})")
    except ValueError as error:
        raise Failure(f"{path}: not a dump of tests/ibis_dump.tcl ({error})")

    if not isinstance(dump, dict) or not isinstance(dump.get("file_name"), str) \
            or not isinstance(dump.get("models"), list):
        raise Failure(f"{path}: not a dump of tests/ibis_dump.tcl (no file_name or models)")
    names = set()
    for number, model in enumerate(dump["models"], 1):
        if not isinstance(model, dict) or not isinstance(model.get("name"), str):
            raise Failure(f"{path}: model {number} has no name")
        where = f"{path}: model {model['name']}"
        if model["name"] in names:
            raise Failure(f"{where} is given twice")
        names.add(model["name"])
        for key in ("vinl", "vinh"):
            if key not in model or not (model[key] is None or is_number(model[key])):
                raise Failure(f"{where} has no {key} figure")
        for key in ("temperature_range", "voltage_range"):
            if key not in model:
                raise Failure(f"{where} has no {key}")
            if model[key] is not None:
                check_figures(f"{where} {key}", model[key], 3)
        tables = model.get("tables")
        if not isinstance(tables, dict):
            raise Failure(f"{where} has no tables")
        known = [key for key, _, _ in TABLES]
        for key, rows in tables.items():
            if key not in known:
                raise Failure(f"{where} has an unknown table {key}")
            if not isinstance(rows, list):
                raise Failure(f"{where} {key} is not a list of rows")
            for row_number, row in enumerate(rows, 1):
                check_figures(f"{where} {key} row {row_number}", row, 4, volts_first=True)
    return dump


# comparison

def close(ours, theirs):
    return abs(ours - theirs) <= RELATIVE * max(abs(ours), abs(theirs)) + ABSOLUTE


def shown(value, missing="NA"):
    return missing if value is None else f"{float(value):.9g}"


class Comparison:

    def __init__(self):
        self.agreed = 0
        self.disagreements = []

    def figure(self, where, ours, theirs):
        theirs = None if theirs is None else float(theirs)
        if ours is None or theirs is None:
            agree = ours is None and theirs is None
        else:
            agree = close(ours, theirs)
        if agree:
            self.agreed += 1
        else:
            self.disagreements.append(f"{where}: ours {shown(ours)}, {PARSER} {shown(theirs)}")
        return agree

    def disagree(self, message):
        self.disagreements.append(message)

    def model(self, ours, theirs):
        name = ours["name"]
        for key, attribute in (("vinl", "Vinl"), ("vinh", "Vinh")):
            value = getattr(theirs, key)
            if ours[key] is None and value is None:
                continue
            if ours[key] is None or value is None:
                self.disagree(f"{name} {attribute}: ours {shown(ours[key], 'absent')},"
                              f" {PARSER} {shown(value, 'absent')}")
                continue
            self.figure(f"{name} {attribute}", ours[key], value)

        # ecdtools 0.7.0 stores the third [Temperature Range] column (max) as
        # minimum and the second (min) as maximum, so they are read crosswise
        temperature = theirs.temperature_range
        voltage = theirs.voltage_range
        for key, keyword, found in (
                ("temperature_range", "[Temperature Range]",
                 (temperature.typical, temperature.maximum, temperature.minimum)),
                ("voltage_range", "[Voltage Range]",
                 (voltage.typical, voltage.minimum, voltage.maximum))):
            if ours[key] is None:
                if any(value is not None for value in found):
                    self.disagree(f"{name} {keyword}: absent in ours, present in {PARSER}")
                continue
            for column, mine, value in zip(COLUMNS, ours[key], found):
                self.figure(f"{name} {keyword} {column}", mine, value)

        for key, attribute, keyword in TABLES:
            rows = ours["tables"].get(key)
            found = getattr(theirs, attribute)
            where = f"{name} {keyword}"
            if rows is None and found is None:
                continue
            if rows is None or found is None:
                side = "ours" if rows is None else PARSER
                self.disagree(f"{where}: the table is missing in {side}")
                continue
            if len(rows) != len(found):
                self.disagree(f"{where}: {len(rows)} rows in ours, {len(found)} in {PARSER}")
                continue
            before = len(self.disagreements)
            for number, (row, other) in enumerate(zip(rows, found), 1):
                row_where = f"{where} row {number} ({shown(row[0])} V)"
                self.figure(f"{row_where} voltage", row[0], other[0])
                for column, mine, value in zip(COLUMNS, row[1:], other[1:]):
                    self.figure(f"{row_where} {column}", mine, value)
            wrong = len(self.disagreements) - before
            if wrong:
                print(f"{where}: {wrong} of {4 * len(rows)} figures disagree")
            else:
                print(f"{where}: {len(rows)} rows agree")


def compare(ibis_path, dump_path):
    ibis = load_parser()
    dump = read_dump(dump_path)
    try:
        parsed = ibis.load_file(ibis_path, transform=True)
    except OSError as error:
        raise Failure(f"{ibis_path}: cannot be read ({error.strerror})")
    except Exception as error:
        # a crash inside the parser is a refusal too
        raise Failure(f"{PARSER} refuses {ibis_path}: {type(error).__name__}: {error}")

    comparison = Comparison()
    file_name = (parsed.file_name or "").strip()
    if file_name != dump["file_name"]:
        comparison.disagree(f"[File Name]: ours {dump['file_name']}, {PARSER} {file_name or 'absent'}")

    theirs = {}
    for model in parsed.models:
        if model.name in theirs:
            comparison.disagree(f"model {model.name}: given twice in {PARSER}")
        theirs[model.name] = model
    ours = [model["name"] for model in dump["models"]]
    for name in theirs:
        if name not in ours:
            comparison.disagree(f"model {name}: only in {PARSER}")
    for model in dump["models"]:
        if model["name"] not in theirs:
            comparison.disagree(f"model {model['name']}: missing in {PARSER}")
            continue
        comparison.model(model, theirs[model["name"]])
    return comparison


def main():
    arguments = argparse.ArgumentParser(
        description="Compare an IBIS file as ecdtools reads it with the dump of our own reader.")
    arguments.add_argument("ibis", metavar="FILE.ibs")
    arguments.add_argument("dump", metavar="DUMP.json", help="written by tests/ibis_dump.tcl")
    options = arguments.parse_args()

    try:
        comparison = compare(options.ibis, options.dump)
    except Failure as failure:
        print(f"independent IBIS reader: {failure}", file=sys.stderr)
        return 1

    if comparison.disagreements:
        for line in comparison.disagreements:
            print(f"disagrees: {line}")
        count = len(comparison.disagreements)
        print(f"independent IBIS reader: {count} {'disagreement' if count == 1 else 'disagreements'},"
              f" {comparison.agreed} figures agree")
        return 1
    if not comparison.agreed:
        print("independent IBIS reader: no figures to compare", file=sys.stderr)
        return 1
    print(f"independent IBIS reader: {comparison.agreed} figures agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
