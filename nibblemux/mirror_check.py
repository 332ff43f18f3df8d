# Bias mirror sizing check
import argparse
import math
import sys
from pathlib import Path

from . import cells as library
from .load_iv import LoadError, spice_number

PARAMETERS = ("model", "w", "l", "ng", "m")
UNIT = ("model", "w", "l", "ng")
INSTANCES = "xrcdq"


class CheckError(Exception):
    pass


def read_cdl(path, cell):
    """The MOS devices of one subcircuit, by lower-case name, each with its model and sizes as text."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    lines, devices, current = [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))
    for number, line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt" and len(fields) >= 2 and current is None:
            current = fields[1].lower()
            if current == cell:
                if devices is not None:
                    raise CheckError(f"{where}: {cell} defined twice")
                devices = {}
        elif keyword == ".ends" and current is not None:
            current = None
        elif keyword[0] == "m" and current is not None and len(fields) >= 6:
            if current == cell:
                device = {"model": fields[5].lower()}
                for field in fields[6:]:
                    name, equals, value = field.partition("=")
                    if not equals or not name or not value or name.lower() in device:
                        raise CheckError(f"{where}: garbled or repeated parameter {field!r}")
                    device[name.lower()] = value
                if keyword in devices:
                    raise CheckError(f"{where}: {fields[0]} appears twice")
                devices[keyword] = device
        elif keyword in (".end", ".global") and current is None:
            pass
        elif keyword[0] not in INSTANCES or current is None or len(fields) < 3:
            raise CheckError(f"{where}: cannot parse {line.strip()!r}")
    if current is not None:
        raise CheckError(f"{path}: {current} has no .ends")
    if devices is None:
        raise CheckError(f"{path}: no subcircuit {cell}")
    return devices


def value(devices, cell, device, parameter):
    if device.lower() not in devices:
        raise CheckError(f"{cell} has no device {device}")
    sizes = devices[device.lower()]
    if parameter not in sizes:
        raise CheckError(f"{cell} {device} has no {parameter}")
    if parameter == "model":
        return sizes[parameter]
    try:
        return spice_number(sizes[parameter])
    except LoadError:
        raise CheckError(f"{cell} {device} {parameter}={sizes[parameter]} is not a number")


def comparisons(gates, loaded=None):
    """(cell, device, parameter, other cell, other device, ratio) of every size the mirrors rely on.

    Every gate has a tail; only the gates in loaded (all of them unless given) have the DCL load sources.
    """
    loaded = gates if loaded is None else loaded
    for gate in gates:
        for parameter in PARAMETERS:
            yield "dcl_bias", "Mref", parameter, gate, "Mtail", 1
    for parameter in UNIT:
        yield "dcl_bias", "Mhalf", parameter, "dcl_bias", "Mref", 0.5 if parameter == "w" else 1

    # The half mirror and the replica may each be several units, but always the same number,
    # so that the replica runs at I0/2 a unit.
    yield "dcl_bias", "Mhalf", "m", "dcl_bias", "Mreplica", 1
    for gate in loaded:
        for load in ("Mload_p", "Mload_n"):
            for parameter in UNIT:
                yield "dcl_bias", "Mreplica", parameter, gate, load, 1
            yield "dcl_bias", "Mref", "m", gate, load, 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizes of the dcl_bias mirrors against the DCL gates")
    parser.add_argument("--cdl", default="views/cdl", help="folder of dcl_bias.cdl and the gates' netlists")
    parser.add_argument("--gates", nargs="+", help="gates to compare (default: every gate of cells/library.toml with "
                                                   "DCL inputs)")
    parser.add_argument("--loaded", nargs="+", help="gates with DCL loads (default: every DCL gate of the table, "
                                                    "or all of --gates when given)")
    args = parser.parse_args(argv)
    try:
        table = None if args.gates else library.load()
        gates = args.gates or table.tailed_gates()
        loaded = args.loaded or (args.gates if args.gates else table.dcl_gates())
        if set(loaded) - set(gates):
            raise CheckError(f"loaded gates {', '.join(sorted(set(loaded) - set(gates)))} are not among the gates")
        cells = {cell: read_cdl(Path(args.cdl) / f"{cell}.cdl", cell) for cell in ["dcl_bias", *gates]}
    except (CheckError, library.CellError) as error:
        print(f"mirror_check: {error}")
        return 1
    failures = 0
    for cell, device, parameter, other_cell, other, ratio in comparisons(gates, loaded):
        label = f"{cell} {device} {parameter} against {'half of ' if ratio != 1 else ''}{other_cell} {other}"
        try:
            mine = value(cells[cell], cell, device, parameter)
            theirs = value(cells[other_cell], other_cell, other, parameter)
        except CheckError as error:
            print(f"{label}: FAIL, {error}")
            failures += 1
            continue
        if parameter == "model":
            same = mine == theirs
        else:
            same = math.isclose(mine, theirs * ratio, rel_tol=1e-9)
            mine, theirs = f"{mine:.6g}", f"{theirs * ratio:.6g}"
        print(f"{label}: {'pass' if same else f'FAIL, {mine} and {theirs}'}")
        failures += not same
    print(f"mirror_check: {'pass' if failures == 0 else f'{failures} failure' + 's' * (failures > 1)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
