import argparse
import sys

from . import ColdstartError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coldstart")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="device tables from batch ngspice sweeps")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--jobs", type=int, default=2)

    size = commands.add_parser("size", help="choose the members of the ring bank and the trim table from the tables")
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--out", default="build/sizing")
    size.add_argument("--reports", default="build/doc")
    size.add_argument("--jobs", type=int, default=2)

    cells = commands.add_parser("cells", help="write the schematics")
    cells.add_argument("--sizing", default="build/sizing")
    cells.add_argument("--out", default="build/cells")

    layout = commands.add_parser("layout", help="draw the layouts")
    layout.add_argument("--sizing", default="build/sizing")
    layout.add_argument("--out", default="build/gds")

    wiring = commands.add_parser("wiring", help="report the wiring capacitance of each net from the extracted cells")
    wiring.add_argument("--sizing", default="build/sizing")
    wiring.add_argument("--extracted", default="build/extracted")
    wiring.add_argument("--gds", default="build/gds")
    wiring.add_argument("--report", default="build/doc/wiring.md")
    wiring.add_argument("--data", default="build/sizing/wiring.json")

    predict = commands.add_parser("predict", help="frequency of the predicted ring at every process point")
    predict.add_argument("--tables", default="build/tables")
    predict.add_argument("--sizing", default="build/sizing")
    predict.add_argument("--jobs", type=int, default=2)

    references = commands.add_parser("wiring-references", help="add the extracted member cells to the references of "
                                                               "the wiring estimate")
    references.add_argument("--data", default="build/sizing/wiring.json")
    references.add_argument("--references", default="cells/wiring_references.json")

    bank = commands.add_parser("block-report", help="switch, select and size report of the block (doc/block.md), and "
                                                    "the measured load time of its extracted netlist")
    bank.add_argument("--sizing", default="build/sizing")
    bank.add_argument("--extracted", default="build/extracted")
    bank.add_argument("--out", default="build/doc/block.md")
    bank.add_argument("--run", default="the sizing run of `make`", help="name of the sizing run, for the report")

    report = commands.add_parser("trim-report", help="the trim report of a sizing run and a signoff run (doc/trim.md)")
    report.add_argument("--sizing", default="build/sizing")
    report.add_argument("--signoff", default="build/signoff/startup_clock")
    report.add_argument("--sizing-run", required=True, help="name of the sizing run, for the report")
    report.add_argument("--signoff-run", required=True, help="name of the signoff run, for the report")
    report.add_argument("--out", default="doc/trim.md")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "tables":
            from . import tables as module
            module.build(arguments.out, jobs=arguments.jobs)
        elif arguments.command == "size":
            from . import trim
            trim.size(arguments.tables, arguments.out, arguments.reports, jobs=arguments.jobs)
        elif arguments.command == "cells":
            from . import block, trim, netlist
            sizings = trim.read_sizing(arguments.sizing)
            netlist.write_cells(sizings, arguments.out)
            netlist.write_rings(sizings, trim.read_rings(arguments.sizing), arguments.out)
            block.write_block_netlists(block.read_block(arguments.sizing), arguments.out)
        elif arguments.command == "layout":
            from . import block, trim, layout as drawing
            from .layout.block import write_block
            from .layout.switch import write_switches
            sizings = trim.read_sizing(arguments.sizing)
            plans = trim.read_rings(arguments.sizing)
            plan = block.read_block(arguments.sizing)
            drawing.write_cells(sizings, arguments.out)
            drawing.write_rings(sizings, plans, arguments.out)
            write_switches(plan, arguments.out)
            write_block(f"{arguments.out}/{block.BLOCK}.gds", plan, {sizing.name: sizing for sizing, _ in sizings}, plans)
        elif arguments.command == "predict":
            from . import trim
            trim.predict_frequency(arguments.tables, arguments.sizing, arguments.jobs)
        elif arguments.command == "wiring-references":
            from . import wiring as module
            module.merge_references(arguments.data, arguments.references)
        elif arguments.command == "block-report":
            import json
            from pathlib import Path
            from . import bank_report, block, load_time, members
            from .netlist import write
            plan = block.read_block(arguments.sizing)
            table = json.loads((Path(arguments.sizing) / block.BLOCK_FILE).read_text())
            if "figures" not in table:
                raise ColdstartError(f"block plan in {arguments.sizing} has no figures: run python -m coldstart size")
            netlist = Path(arguments.extracted) / f"{block.BLOCK}.spice"
            if not netlist.is_file():
                raise ColdstartError(f"extracted block {netlist} is missing: run signoff extract first")
            devices = load_time.extracted_devices(netlist)
            loading, expansion = load_time.session_load(netlist, block.BLOCK, plan.ports, Path(arguments.out).parent)
            print(f"coldstart: {block.BLOCK} extracted holds {devices} devices against {members.BLOCK_DEVICES}; one "
                  f"session loaded in {loading + expansion:.1f} s ({loading:.1f} s loading with the kit's models, "
                  f"{expansion:.1f} s expansion), against {load_time.load_seconds(devices):.0f} s expected")
            write(arguments.out, bank_report.block_report(table, devices, members.BLOCK_DEVICES,
                                                     load_time.load_seconds(devices), arguments.run))
        elif arguments.command == "trim-report":
            from . import trim
            from .netlist import write
            runs = {"sizing": arguments.sizing_run, "signoff": arguments.signoff_run}
            write(arguments.out, trim.trim_report(arguments.sizing, arguments.signoff, runs))
        elif arguments.command == "wiring":
            from . import trim, wiring as module
            module.write_report(trim.read_sizing(arguments.sizing), arguments.extracted, arguments.gds,
                                arguments.report, arguments.data)
    except ColdstartError as error:
        print(f"coldstart: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
