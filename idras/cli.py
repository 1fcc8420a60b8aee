"""Command line of IDRAS."""

import argparse
import sys

from idras import (access, arcs, constraints, corners, cycle, decks, fits, grid, keff, kit, liberty, pins, readpath,
                   report, runs, sample, shipped, spec, studies, sweep, tables, threshold, timer, window, yieldsim)

ERRORS = (kit.KitError, corners.CornerError, decks.DeckError, runs.StudyError, fits.FitError, tables.TableError,
          yieldsim.YieldError, readpath.ValidateError, sample.SampleError, shipped.ShippedError, liberty.LibertyError)
MACRO_STUDIES = {"macro": access.study, "arcs": arcs.study, "cycle": cycle.study, "pins": pins.study,
                 "constraints": constraints.study}
SAMPLED = ("device", "grid", "inventory", "threshold", "timer")
CHECKS = {"keff": keff.check, "threshold": threshold.check, "timer": timer.check, "window": window.check,
          "readpath": readpath.frame, "sample": sample.check, "interpolation": lambda corner: grid.check(
              corners.parse(corner).process), "scaling": keff.scaling,
          "macro": access.check, "constraints": constraints.check}


def report_check(values: dict, misses: list[str]) -> int:
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for miss in misses:
        print(f"miss: {miss}")
    return 1 if misses else 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="idras", description="Read-access statistics of a sky130 SRAM macro")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("cells", help="prepare the cells in build/cells")
    characterise = commands.add_parser("characterise", help="run one study and write its table")
    characterise.add_argument("study", choices=("device", "grid", "inventory", "keff", "threshold", "timer",
                                                *MACRO_STUDIES))
    characterise.add_argument("--corner", default=corners.DEFAULT.name)
    characterise.add_argument("--samples", type=int)
    characterise.add_argument("--sample", action="store_true",
                              help=f"CI's fixed sample: write the table into {sample.FOLDER.relative_to(kit.ROOT)}/"
                                   "CORNER, not models/")
    check = commands.add_parser("check", help="compare a table with a hand calculation or a second simulation")
    check.add_argument("study", choices=tuple(CHECKS))
    check.add_argument("--corner", default=corners.DEFAULT.name)
    search = commands.add_parser("window", help="the smallest mean window that meets a read yield, and the worst case")
    search.add_argument("--corner", default=corners.DEFAULT.name)
    search.add_argument("--yield", dest="target", type=float, default=window.DEFAULT_YIELD)
    search.add_argument("--memory", default=window.DEFAULT_MEMORY,
                        help=f"{yieldsim.MACRO}, or a size in bits that is a whole number of 8 kbit macros, such as "
                             "64kb, 1Mb or 4Mb")
    search.add_argument("--stages-to-wordline", type=int, help="m; by default counted from the macro netlist")
    search.add_argument("--dies", type=int, help="dies of the literal sampler; by default 10 / (1 - Y)")
    reading = commands.add_parser("interpolate", help="the bit cell statistics at a VDD and temperature, read off the "
                                                     "grid")
    reading.add_argument("--vdd", type=float, required=True)
    reading.add_argument("--temp", type=float, required=True)
    reading.add_argument("--process", default="tt")
    reading.add_argument("--extrapolate", action="store_true", help="read beyond the grid, and say so")
    validate = commands.add_parser("validate", help="the read-path prediction against signoff's direct Monte Carlo")
    validate.add_argument("--corner", default=corners.DEFAULT.name)
    validate.add_argument("--plan", action="store_true", help="choose the test windows and write the deck's chains")
    commands.add_parser("costs", help="the reduced macro's device count and the CPU-seconds of a load, a reset and a "
                                      "read")
    writing = commands.add_parser("liberty", help="write the macro's Liberty from the macro, arcs, cycle and pins "
                                                  "tables")
    writing.add_argument("--out", default=str(liberty.FOLDER.relative_to(kit.ROOT)), help="folder of the Liberty")
    writing.add_argument("--compare", action="store_true",
                         help="put the committed Liberty beside the shipped one, into report/")
    for name, text in (("sweep", "compare the nominal I_read with a DC sweep of the cell alone"),
                       ("spec", "write signoff rows from the tables"),
                       ("report", "write the short report")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corner", default=corners.DEFAULT.name)
        if name == "spec":
            command.add_argument("--liberty", action="store_true",
                                 help=f"write {liberty.ROWS.relative_to(kit.ROOT)} from the committed Liberty")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "cells":
            opened = kit.open_kit()
            for path in kit.prepare_all(opened) + access.prepare(opened) + constraints.prepare(opened):
                print(f"prepared {path.relative_to(kit.ROOT)}")
        elif arguments.command == "characterise":
            if arguments.sample and arguments.study not in SAMPLED:
                print(f"idras: the {arguments.study} study has no fixed CI sample; CI holds its table by "
                      f"idras check {arguments.study} and signoff", file=sys.stderr)
                return 2
            folder = sample.folder(corners.parse(arguments.corner).name) if arguments.sample else None
            if arguments.study == "device":
                studies.device(arguments.corner, arguments.samples or 200,
                               folder=sample.FOLDER if arguments.sample else None)
            elif arguments.study == "grid":
                grid.characterise(arguments.samples or 200, corners.parse(arguments.corner).process,
                                  folder=sample.FOLDER if arguments.sample else None)
            elif arguments.study == "inventory":
                target = None if folder is None else folder / "inventory.csv"
                studies.inventory(arguments.corner, arguments.samples or 100, target=target, sampled=arguments.sample)
            elif arguments.study == "keff":
                keff.study(arguments.corner)
            elif arguments.study in MACRO_STUDIES:
                MACRO_STUDIES[arguments.study]()
            elif arguments.study == "timer":
                timer.study(arguments.corner, arguments.samples or 200, folder=folder)
            else:
                threshold.study(arguments.corner, arguments.samples or 200, folder=folder)
        elif arguments.command == "check":
            return report_check(*CHECKS[arguments.study](arguments.corner))
        elif arguments.command == "costs":
            for name, value in access.costs().items():
                print(f"{name} = {value:.6g}")
        elif arguments.command == "interpolate":
            grid.show(arguments.vdd, arguments.temp, arguments.process, arguments.extrapolate)
        elif arguments.command == "window":
            window.run(arguments.corner, arguments.target, arguments.memory, arguments.stages_to_wordline,
                       arguments.dies)
        elif arguments.command == "validate":
            if arguments.plan:
                readpath.plan(arguments.corner)
            else:
                return report_check(*readpath.validate(arguments.corner))
        elif arguments.command == "sweep":
            return report_check(*sweep.check(arguments.corner))
        elif arguments.command == "spec" and arguments.liberty:
            liberty.write_rows()
        elif arguments.command == "spec":
            spec.write(arguments.corner)
        elif arguments.command == "liberty" and arguments.compare:
            liberty.compare_report()
        elif arguments.command == "liberty":
            liberty.write(folder=kit.ROOT / arguments.out)
        elif arguments.command == "report":
            report.write(arguments.corner)
    except ERRORS as error:
        print(f"idras: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
