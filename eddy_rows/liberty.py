"""Write the eddy-rows Liberty files, one per corner: pins, areas, functions and input capacitance."""
import argparse
import sys
from pathlib import Path

from eddy_rows import capacitance
from eddy_rows.capacitance import CapacitanceError
from eddy_rows.lef import LefError, macro_size
from eddy_rows.library import (ROOT, LibraryError, cell as library_cell, cells as library_cells,
                               corners as library_corners, read_cell)

LEF = ROOT / "lef"
PG_TYPES = {"VDD": "primary_power", "VSS": "primary_ground"}


class LibertyError(Exception):
    pass


def cell_area(lef, name):
    """Area in um2 from the SIZE of the cell's MACRO."""
    lef = Path(lef)
    if not lef.is_file():
        raise LibertyError(f"no LEF {lef} for {name}")
    try:
        width, height = macro_size(lef.read_text(), name)
    except LefError as error:
        raise LibertyError(f"{lef}: {error}") from error
    if width <= 0 or height <= 0:
        raise LibertyError(f"{lef}: MACRO {name} has an empty SIZE")
    return width * height / 1e6


def number(value):
    return f"{value:.6g}"


def header(corner):
    name = f"eddy_rows_{corner.name}"
    return [
        "/* Written by eddy_rows/liberty.py from the cells' LEF and ngspice runs on their extracted netlists."
        " Do not edit. */",
        f"library ({name}) {{",
        '  comment : "eddy-rows dual-rail domino row library for IHP SG13G2";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  voltage_map (VDD, {number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]


def cell_group(cell, area, pin_capacitance):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};"]

    # Domino cells need the precharge sequence of the block, so synthesis and
    # resizing must never pick them.
    if cell.role in ("tap", "filler", "domino", "dynamic"):
        lines.append("    dont_use : true;")
    if cell.role in ("tap", "filler"):
        lines.append("    dont_touch : true;")
    if cell.role == "filler":
        lines.append("    is_filler_cell : true;")

    for supply in cell.supplies():
        lines += [f"    pg_pin ({supply}) {{", f"      pg_type : {PG_TYPES[supply]};",
                  f"      voltage_name : {supply};", "    }"]
    related = ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    for pin in cell.inputs():
        if pin not in pin_capacitance:
            raise LibertyError(f"{cell.name}: no capacitance measured for {pin}")
        rise, fall = pin_capacitance[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;", *related,
                  f"      capacitance : {number(max(rise, fall))};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};", "    }"]
    for port in cell.outputs():
        lines += [f"    pin ({port.name}) {{", "      direction : output;", *related,
                  f'      function : "{port.function}";', "    }"]
    lines.append("  }")
    return lines


def write(outdir, cells, lef=LEF, extracted=capacitance.EXTRACTED, runs=capacitance.RUNS, workers=None,
          corners=None):
    """Write one Liberty file per corner for `cells` and return their paths."""
    order = list(library_cells())
    cells = sorted((library_cell(name) for name in dict.fromkeys(cells)), key=lambda cell: order.index(cell.name))
    if not cells:
        raise LibertyError("no cells to write")
    corners = corners or library_corners()
    areas = {cell.name: cell_area(Path(lef) / f"{cell.name}.lef", cell.name) for cell in cells}
    measured = capacitance.measure([cell.name for cell in cells], corners, extracted, runs, workers)

    written = []
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        lines = header(corner)
        for cell in cells:
            lines += cell_group(cell, areas[cell.name], measured[corner.name].get(cell.name, {}))
        lines.append("}")
        path = outdir / f"eddy_rows_{corner.name}.lib"
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written


def write_study(outdir, folder, names, corners=None):
    """Liberty files of cells that have a schematic only (under `folder`), with their pins and functions
    for the sign-off's logic check. Areas and capacitances are zero, so the files serve no other check."""
    cells = [read_cell(Path(folder) / name) for name in names]
    if not cells:
        raise LibertyError("no cells to write")
    written = []
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for corner in corners or library_corners():
        lines = header(corner)
        lines[0] = "/* Written by eddy_rows/liberty.py for schematics under study: pins and functions only. */"
        for cell in cells:
            lines += cell_group(cell, 0.0, {pin: (0.0, 0.0) for pin in cell.inputs()})
        lines.append("}")
        path = outdir / f"eddy_rows_{corner.name}.lib"
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eddy_rows.liberty",
                                     description="Write the Liberty files of the library, one per corner.")
    parser.add_argument("outdir")
    parser.add_argument("--cells", nargs="+", help="cells to write (default: every cell under cells/)")
    parser.add_argument("--lef", type=Path, default=LEF, help="folder of CELL.lef (default: lef)")
    parser.add_argument("--extracted", type=Path, default=capacitance.EXTRACTED,
                        help="folder of CELL.spice, an extracted netlist or a CDL (default: build/extracted)")
    parser.add_argument("--runs", type=Path, default=capacitance.RUNS,
                        help="folder of the capacitance run folders (default: build/char/capacitance)")
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at a time (default: every core)")
    parser.add_argument("--study", type=Path,
                        help="folder of cells with a schematic only: write their pins and functions")
    args = parser.parse_args(argv)
    try:
        if args.study:
            for path in write_study(args.outdir, args.study, args.cells or []):
                print(f"wrote {path}")
            return
        cells = args.cells or list(library_cells())
        for path in write(args.outdir, cells, lef=args.lef, extracted=args.extracted, runs=args.runs,
                          workers=args.jobs):
            print(f"wrote {path}")
    except (LibertyError, LibraryError, CapacitanceError) as error:
        sys.exit(f"liberty: {error}")


if __name__ == "__main__":
    main()
