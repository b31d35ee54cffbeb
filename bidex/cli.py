import argparse
import os
import sys
from pathlib import Path

from bidex.errors import BidexError


def resistance_list(text):
    from bidex.netlist import spice_number

    values = []
    for item in text.split(","):
        item = item.strip()
        try:
            value = spice_number(item)
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a resistance: {item!r}") from None
        if value <= 0:
            raise argparse.ArgumentTypeError(f"resistance must be positive: {item!r}")
        values.append(value)
    return tuple(values)


def _parser():
    parser = argparse.ArgumentParser(prog="bidex")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    commands = parser.add_subparsers(dest="command", required=True)

    defects = commands.add_parser("defects", help="list candidate defects from the CDL")
    defects.add_argument("cell")
    defects.add_argument("--opens", action="store_true", help="transistor defects: opens and stuck-on devices")
    defects.add_argument("--shorts", action="store_true", help="shorts between non-input nets")
    defects.add_argument("--fingers", action="store_true", help="finger opens of output devices with ng > 1")
    defects.add_argument("--r-short", type=resistance_list, default=(1e3, 1e4))

    switch = commands.add_parser("switch", help="switch-level table of a cell's defects")
    switch.add_argument("cell")

    matrix = commands.add_parser("matrix", help="defect detection matrix: switch table, resolved rows, coverage")
    matrix.add_argument("cell")
    matrix.add_argument("--r-short", type=resistance_list, default=(1e3, 1e4),
                        help="short resistances; in units of R_n with --model linear")
    matrix.add_argument("--model", choices=("spice", "linear"), default="spice")

    ecsm = commands.add_parser("ecsm", help="good-cell arc runs over the grid")
    ecsm.add_argument("cell")
    ecsm.add_argument("--corner", default="typ")

    playback = commands.add_parser("playback", help="play ECSM records into a receiving inverter")
    playback.add_argument("libraries", nargs="+", type=Path)
    playback.add_argument("--cells", nargs="*")
    playback.add_argument("--corner", default="typ")

    pending = commands.add_parser("pending", help="check the left-out arcs and cells against the pending list")
    pending.add_argument("--corner", default="typ")
    pending.add_argument("--pending", default=Path("signoff/pending"), type=Path)

    library = commands.add_parser("library", help="characterise every listed cell and merge them")
    library.add_argument("cells", type=Path)
    library.add_argument("--corner", default="typ")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        from bidex.kit import Kit

        kit = Kit(args.kit)
        if args.command == "defects":
            from bidex.defects import defects_command

            defects_command(kit, args)
        elif args.command == "switch":
            from bidex.switch import switch_command

            switch_command(kit, args)
        elif args.command == "matrix":
            from bidex.matrix import matrix_command

            matrix_command(kit, args)
        elif args.command == "ecsm":
            from bidex.ecsm import ecsm_command

            ecsm_command(kit, args)
        elif args.command == "playback":
            from bidex.playback import playback_command

            playback_command(kit, args)
        elif args.command == "pending":
            from bidex.pending import pending_command

            pending_command(kit, args)
        elif args.command == "library":
            from bidex.liberty import library_command

            library_command(kit, args)
    except BidexError as error:
        print(f"bidex: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
