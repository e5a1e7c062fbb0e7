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
EDGES = ("rising", "falling")

# dump key, IBIS subparameter
FIXTURES = (
    ("r_fixture", "R_fixture"),
    ("v_fixture", "V_fixture"),
    ("v_fixture_min", "V_fixture_min"),
    ("v_fixture_max", "V_fixture_max"),
    ("c_fixture", "C_fixture"),
    ("l_fixture", "L_fixture"),
    ("r_dut", "R_dut"),
    ("l_dut", "L_dut"),
    ("c_dut", "C_dut"),
)

# What ecdtools 0.7.0 cannot read, from its source (ecdtools/ibis.py):
# - C_fixture, L_fixture, R_dut, L_dut and C_dut. Its waveform loader parses
#   these lines and drops their values, so each one present in the file is
#   printed as not compared and counted in the last line.
# - Whether R_load was given. It leaves R_load at None when [Ramp] has none,
#   and our reader gives the IBIS default of 50 ohm there, so None is
#   compared as 50 and printed.
# - The order of rising and falling waveforms among each other. It keeps one
#   list per edge, so waveforms are compared by edge and number.
# - Comment lines, which its tokenizer drops, so table and waveform
#   comments are not compared here.
UNREAD_FIXTURES = ("c_fixture", "l_fixture", "r_dut", "l_dut", "c_dut")
R_LOAD_DEFAULT = 50


class Failure(Exception):
    pass


def load_parser():
    try:
        version = metadata.version(PARSER)
    except metadata.PackageNotFoundError:
        raise Failure(f"{PARSER} is not installed (pip install {PARSER}=={PARSER_VERSION})")
    # The crosswise [Temperature Range] columns and the fixture
    # subparameters it cannot read come from this release's source, so
    # another release must be checked before the pin moves.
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


def check_figure(where, value, optional=False):
    if value is None and optional:
        return
    if not is_number(value):
        raise Failure(f"{where} holds {value!r}, which is not a number")


def check_rows(where, rows):
    if not isinstance(rows, list):
        raise Failure(f"{where} is not a list of rows")
    for row_number, row in enumerate(rows, 1):
        check_figures(f"{where} row {row_number}", row, 4, volts_first=True)


def check_ramp(where, ramp):
    if not isinstance(ramp, dict):
        raise Failure(f"{where} is not a [Ramp]")
    for key in ("dv_dt_r", "dv_dt_f"):
        entries = ramp.get(key)
        if not isinstance(entries, list) or len(entries) != 3:
            raise Failure(f"{where} {key} is not a list of three entries")
        for column, entry in zip(COLUMNS, entries):
            if entry is None and column != "typ":
                continue
            if not isinstance(entry, list) or len(entry) != 2:
                raise Failure(f"{where} {key} {column} is not a pair of dV and dt")
            for value in entry:
                check_figure(f"{where} {key} {column}", value)
    check_figure(f"{where} r_load", ramp.get("r_load"))


def check_waveforms(where, waveforms):
    if not isinstance(waveforms, list):
        raise Failure(f"{where} has no waveforms list")
    for number, waveform in enumerate(waveforms, 1):
        if not isinstance(waveform, dict) or waveform.get("edge") not in EDGES:
            raise Failure(f"{where} waveform {number} has no rising or falling edge")
        for key, _ in FIXTURES:
            if key not in waveform:
                raise Failure(f"{where} waveform {number} has no {key}")
            check_figure(f"{where} waveform {number} {key}", waveform[key],
                         optional=key not in ("r_fixture", "v_fixture"))
        check_rows(f"{where} waveform {number}", waveform.get("rows"))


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
        for key in ("vinl", "vinh", "vmeas"):
            if key not in model or not (model[key] is None or is_number(model[key])):
                raise Failure(f"{where} has no {key} figure")
        for key in ("c_comp", "temperature_range", "voltage_range"):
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
            check_rows(f"{where} {key}", rows)
        if "ramp" not in model:
            raise Failure(f"{where} has no ramp")
        if model["ramp"] is not None:
            check_ramp(f"{where} ramp", model["ramp"])
        check_waveforms(where, model.get("waveforms"))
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
        self.unread = 0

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

    # a figure that either side may lack, such as Vinl
    def present(self, where, ours, theirs):
        if ours is None and theirs is None:
            return
        if ours is None or theirs is None:
            self.disagree(f"{where}: ours {shown(ours, 'absent')}, {PARSER} {shown(theirs, 'absent')}")
            return
        self.figure(where, ours, theirs)

    def rows(self, where, rows, found, quantity="voltage", unit="V"):
        if len(rows) != len(found):
            self.disagree(f"{where}: {len(rows)} rows in ours, {len(found)} in {PARSER}")
            return
        before = len(self.disagreements)
        for number, (row, other) in enumerate(zip(rows, found), 1):
            row_where = f"{where} row {number} ({shown(row[0])} {unit})"
            self.figure(f"{row_where} {quantity}", row[0], other[0])
            for column, mine, value in zip(COLUMNS, row[1:], other[1:]):
                self.figure(f"{row_where} {column}", mine, value)
        wrong = len(self.disagreements) - before
        if wrong:
            print(f"{where}: {wrong} of {4 * len(rows)} figures disagree")
        else:
            print(f"{where}: {len(rows)} rows agree")

    def ramp(self, name, ours, theirs):
        where = f"{name} [Ramp]"
        if ours is None and theirs is None:
            return
        if ours is None or theirs is None:
            side = "ours" if ours is None else PARSER
            self.disagree(f"{where}: missing in {side}")
            return
        before = len(self.disagreements)
        for key, keyword in (("dv_dt_r", "dV/dt_r"), ("dv_dt_f", "dV/dt_f")):
            found = getattr(theirs, key)
            if found is None:
                self.disagree(f"{where} {keyword}: missing in {PARSER}")
                continue
            for column, mine, value in zip(COLUMNS, ours[key], found):
                entry = f"{where} {keyword} {column}"
                if mine is None and value is None:
                    self.agreed += 1
                    continue
                if mine is None or value is None:
                    self.disagree(f"{entry}: ours {'NA' if mine is None else 'a dV/dt'},"
                                  f" {PARSER} {'NA' if value is None else 'a dV/dt'}")
                    continue
                self.figure(f"{entry} dV", mine[0], value[0])
                self.figure(f"{entry} dt", mine[1], value[1])
        load = theirs.r_load
        if load is None:
            print(f"{where}: {PARSER} finds no R_load, compared as the default {R_LOAD_DEFAULT} ohm")
            load = R_LOAD_DEFAULT
        self.figure(f"{where} R_load", ours["r_load"], load)
        if len(self.disagreements) == before:
            print(f"{where}: agrees")

    def waveforms(self, name, ours, theirs):
        for edge, found in (("rising", theirs.rising_waveforms),
                            ("falling", theirs.falling_waveforms)):
            mine = [waveform for waveform in ours if waveform["edge"] == edge]
            keyword = f"[{edge.capitalize()} Waveform]"
            if len(mine) != len(found):
                self.disagree(f"{name} {keyword}: {len(mine)} tables in ours, {len(found)} in {PARSER}")
                continue
            for number, (waveform, other) in enumerate(zip(mine, found), 1):
                where = f"{name} {keyword} {number}"
                self.figure(f"{where} R_fixture", waveform["r_fixture"], other.r_fixture)
                self.present(f"{where} V_fixture", waveform["v_fixture"], other.v_fixture.typical)
                self.present(f"{where} V_fixture_min", waveform["v_fixture_min"], other.v_fixture.minimum)
                self.present(f"{where} V_fixture_max", waveform["v_fixture_max"], other.v_fixture.maximum)
                for key, subparameter in FIXTURES:
                    if key in UNREAD_FIXTURES and waveform[key] is not None:
                        self.unread += 1
                        print(f"{where} {subparameter}: ours {shown(waveform[key])},"
                              f" not compared ({PARSER} {PARSER_VERSION} drops it)")
                self.rows(where, waveform["rows"], other.table.samples, "time", "s")

    def model(self, ours, theirs):
        name = ours["name"]
        for key, attribute in (("vinl", "Vinl"), ("vinh", "Vinh"), ("vmeas", "Vmeas")):
            self.present(f"{name} {attribute}", ours[key], getattr(theirs, key))

        # ecdtools 0.7.0 stores the third [Temperature Range] column (max) as
        # minimum and the second (min) as maximum, so they are read crosswise
        temperature = theirs.temperature_range
        voltage = theirs.voltage_range
        c_comp = theirs.c_comp
        for key, keyword, found in (
                ("c_comp", "C_comp", (c_comp.typical, c_comp.minimum, c_comp.maximum)),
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
            self.rows(where, rows, found)

        self.ramp(name, ours["ramp"], theirs.ramp)
        self.waveforms(name, ours["waveforms"], theirs)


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


def unread(comparison):
    if not comparison.unread:
        return ""
    return f", {comparison.unread} not compared because {PARSER} {PARSER_VERSION} cannot read them"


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
              f" {comparison.agreed} figures agree{unread(comparison)}")
        return 1
    if not comparison.agreed:
        print("independent IBIS reader: no figures to compare", file=sys.stderr)
        return 1
    print(f"independent IBIS reader: {comparison.agreed} figures agree{unread(comparison)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
