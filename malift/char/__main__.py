"""Characteriser command line"""

import argparse
import math
import re
import sys
import time
from pathlib import Path

from malift import cdl
from malift.char import cells, corners, liberty, measure, sequential, verilog

GENERATOR = "python -m malift.char (malift/char)"
SIZE_LINE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


class UsageError(RuntimeError):
    pass


def area_um2(lef_path, cell_name):
    """Width times height of the cell's MACRO in its LEF."""
    path = Path(lef_path)
    if not path.is_file():
        raise UsageError(f"LEF file not found: {path}")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell_name)}\s*$(.*?)^\s*END\s+{re.escape(cell_name)}\s*$",
                      text, re.M | re.S)
    if not macro:
        raise UsageError(f"{path}: no MACRO {cell_name}")
    sizes = SIZE_LINE.findall(macro.group(1))
    if len(sizes) != 1:
        raise UsageError(f"{path}: MACRO {cell_name} has {len(sizes)} SIZE lines, not one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise UsageError(f"{path}: cannot read SIZE {' BY '.join(sizes[0])}") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise UsageError(f"{path}: SIZE {' BY '.join(sizes[0])} is not a positive size")
    return round(width * height, 6)


def netlist_ports(path, cell_name):
    """Port order of the cell's .subckt line in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise UsageError(f"extracted netlist not found: {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return words[2:]
    raise UsageError(f"{path}: no .subckt {cell_name}")


def check_pins(cell, directions, where):
    """The characteriser's pins of a cell are those of its CDL."""
    expected = {pin: "I" for pin in cell.inputs}
    expected.update({pin: "O" for pin in cell.outputs})
    expected.update({pin: "B" for pin in cell.supplies + (cell.ground,)})
    written = {pin: letter.upper() for pin, letter in directions.items()}
    if written != expected:
        raise UsageError(f"{where}: the CDL's pins {sorted(written.items())} differ from the "
                         f"characteriser's {sorted(expected.items())}")


def liberty_command(arguments, cell):
    corner = corners.read(arguments.config, arguments.root).get(arguments.corner)
    if corner is None:
        raise UsageError(f"{arguments.config}: no corner {arguments.corner}")
    for pin in cell.supplies:
        corner.supply(pin)
    directions = cdl.pininfo(arguments.cdl, cell.name)
    check_pins(cell, directions, arguments.cdl)
    area = area_um2(arguments.lef, cell.name)
    name = f"{cell.name}__{corner.name}"
    started = time.monotonic()

    templates = ()
    if cell.combinational or cell.sequential:
        ports = netlist_ports(arguments.netlist, cell.name)
        if sorted(ports) != sorted(directions):
            raise UsageError(f"{arguments.netlist}: ports {ports} differ from the CDL's {sorted(directions)}")
        waveform = corners.waveform(arguments.config, arguments.root)
    if cell.sequential:
        result = sequential.characterise(cell, corner, arguments.netlist, ports, arguments.run, waveform,
                                         arguments.jobs)
        group = liberty.sequential_group(result, area)
        templates = liberty.sequential_templates(result)
        print(f"characterisation {cell.name} {corner.name}: minutes of ngspice per kind of deck, summed over "
              "workers: " + ", ".join(f"{kind} {minutes:.2f}" for kind, minutes in sorted(result.minutes.items())))
    elif cell.combinational:
        result = measure.characterise(cell, corner, arguments.netlist, ports, arguments.run, waveform, arguments.jobs)
        group = liberty.cell_group(result, area)
    else:
        group = liberty.physical_group(cell, area)

    text = liberty.library(name, corner, group, GENERATOR, templates)
    out = Path(arguments.out)
    liberty.parse(text, str(out))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    minutes = (time.monotonic() - started) / 60
    print(f"characterisation {cell.name} {corner.name}: {minutes:.2f} min, wrote {out}")


def verilog_command(arguments, cell):
    source = Path(arguments.lib)
    if not source.is_file():
        raise UsageError(f"Liberty file not found: {source}")
    if cell.sequential:
        text = verilog.sequential_module(cell, source.read_text(), source.name)
    else:
        text = verilog.module(cell, source.read_text(), source.name)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out} from {source}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m malift.char", description="malift characteriser")
    commands = parser.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("liberty", help="characterise one cell at one corner and write its Liberty")
    lib.add_argument("--cell", required=True)
    lib.add_argument("--cells", help="TOML description of cells that are not the project's, such as kit cells")
    lib.add_argument("--corner", required=True)
    lib.add_argument("--config", default="signoff/malift.toml",
                     help="signoff configuration that holds the corners and the input waveform")
    lib.add_argument("--root", default=".", help="the project's top folder, from which included files are read")
    lib.add_argument("--netlist", help="netlist that signoff extract wrote")
    lib.add_argument("--cdl", required=True)
    lib.add_argument("--lef", required=True)
    lib.add_argument("--run", default="build/char", help="run folder")
    lib.add_argument("--jobs", type=int, default=None, help="workers, at most the machine's cores")
    lib.add_argument("--out", required=True)

    model = commands.add_parser("verilog", help="write a cell's Verilog with delays from its Liberty")
    model.add_argument("--cell", required=True)
    model.add_argument("--cells", help="TOML description of cells that are not the project's")
    model.add_argument("--lib", required=True)
    model.add_argument("--out", required=True)

    arguments = parser.parse_args(argv)
    try:
        cell = cells.cell(arguments.cell, cells.read(arguments.cells) if arguments.cells else None)
        if arguments.command == "liberty":
            if (cell.combinational or cell.sequential) and not arguments.netlist:
                raise UsageError(f"{arguments.cell} has logic, so --netlist is needed")
            liberty_command(arguments, cell)
        else:
            verilog_command(arguments, cell)
    except (UsageError, KeyError, cells.CellError, cdl.CdlError, corners.CornerError, measure.CharError,
            liberty.LibertyError, verilog.VerilogError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
