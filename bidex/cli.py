import argparse
import importlib
import os
import sys
from pathlib import Path

from bidex.base.errors import BidexError


def resistance_list(text):
    from bidex.base.decks import exact_number
    from bidex.base.netlist import spice_number

    values = []
    for item in text.split(","):
        item = item.strip()
        try:
            value = spice_number(item)
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a resistance: {item!r}") from None
        if not value > 0:
            raise argparse.ArgumentTypeError(f"resistance must be positive: {item!r}")
        try:
            exact_number(value)
        except BidexError as error:
            raise argparse.ArgumentTypeError(f"resistance {item!r}: {error}") from None
        values.append(value)
    return tuple(values)


def margin_argument(text):
    """A margin as 10% or 10, in percent."""
    value = text.strip().removesuffix("%").strip()
    try:
        margin = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a margin in percent: {text!r}") from None
    if not margin > 0:
        raise argparse.ArgumentTypeError(f"the margin must be positive: {text!r}")
    return margin


def capture_argument(text):
    from bidex.cellaware.pairs import capture_time

    try:
        return capture_time(text)
    except BidexError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def time_argument(reader):
    def read(text):
        from importlib import import_module

        try:
            return getattr(import_module("bidex.cellaware.sequences"), reader)(text)
        except BidexError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
    return read


def shared_options(parser, default):
    """--kit, --build and --jobs, read before the command or after it."""
    value = (lambda given: given) if default else (lambda given: argparse.SUPPRESS)
    parser.add_argument("--kit", default=value("ihp-sg13g2"))
    parser.add_argument("--build", default=value(Path("build")), type=Path)
    parser.add_argument("--jobs", type=positive_count, default=value(os.cpu_count() or 1))


def positive_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a count: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {text!r}")
    return value


def sequence_options(parser):
    parser.add_argument("--retention", type=time_argument("retention_time"),
                        help="time a sequential cell holds each loaded state before its outputs are read")
    parser.add_argument("--read-wait", type=time_argument("wait_time"),
                        help="time after the frames at which every entry over sequences is read again")


def _parser():
    parser = argparse.ArgumentParser(prog="bidex")
    shared_options(parser, default=True)
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, help_text):
        sub = commands.add_parser(name, help=help_text)
        shared_options(sub, default=False)
        return sub

    defects = command("defects", "list candidate defects from the CDL")
    defects.add_argument("cell")
    defects.add_argument("--opens", action="store_true", help="transistor defects: opens and stuck-on devices")
    defects.add_argument("--shorts", action="store_true", help="shorts between non-input nets")
    defects.add_argument("--fingers", action="store_true", help="finger opens of output devices with ng > 1")
    defects.add_argument("--r-short", type=resistance_list, default=(1e3, 1e4))

    switch = command("switch", "switch-level table of a cell's defects")
    switch.add_argument("cell")

    matrix = command("matrix", "defect detection matrix: switch table, resolved rows, coverage")
    matrix.add_argument("cell")
    matrix.add_argument("--r-short", type=resistance_list, default=(1e3, 1e4),
                        help="short resistances; in units of R_n with --model linear")
    matrix.add_argument("--model", choices=("spice", "linear"), default="spice")
    matrix.add_argument("--capture", type=capture_argument, default=10e-9,
                        help="time after the p2 edge at which a pattern pair is read (10ns)")
    matrix.add_argument("--corner", default="typ")
    sequence_options(matrix)

    ecsm = command("ecsm", "good-cell arc runs over the grid")
    ecsm.add_argument("cell")
    ecsm.add_argument("--corner", default="typ")
    ecsm.add_argument("--constraints", choices=("whole", "corners"), default="whole",
                        help="constraint and pulse-width tables of sequential cells at every index point, or at "
                        "the first and last of each axis")
    ecsm.add_argument("--held-out", choices=("all", "corners"), default="all",
                      help="held-out constraint points at the midpoint of every interval pair, or of the four corner "
                      "interval pairs of each table (the first and last interval of a pulse width)")

    playback = command("playback", "play ECSM records into a receiving inverter")
    playback.add_argument("libraries", nargs="+", type=Path)
    playback.add_argument("--cells", nargs="*")
    playback.add_argument("--corner", default="typ")

    qa = command("qa", "matrices, cell-aware fault models and findings of every listed cell")
    qa.add_argument("cells", type=Path)
    qa.add_argument("--ref", choices=("shipped",), default="shipped", help="the Liberty the arcs are compared with")
    qa.add_argument("--r-short", type=resistance_list, default=(1e3, 1e4))
    qa.add_argument("--sequence-r-short", type=resistance_list,
                    help="short resistances of the matrices over sequences; those of --r-short unless given")
    qa.add_argument("--delay-margin", type=margin_argument, default=10.0,
                    help="delay or slew shift in percent past which a defect is a finding (10%% or 10)")
    qa.add_argument("--capture", type=capture_argument, default=10e-9,
                    help="time after the p2 edge at which a pattern pair is read (10ns)")
    qa.add_argument("--corner", default="typ", help="a corner, or corners separated by commas (typ,fast,slow)")
    qa.add_argument("--pending", default=Path("signoff/pending"), type=Path,
                    help="the pending list that must name every hold ngspice stopped")
    sequence_options(qa)

    bench = command("bench", "time bidex library and bidex qa afresh and from the cache")
    bench.add_argument("cells", type=Path)
    bench.add_argument("--output", type=Path, default=Path("doc/benchmark.md"))

    pending = command("pending", "check the left-out arcs and cells against the pending list")
    pending.add_argument("--corner", default="typ")
    pending.add_argument("--pending", default=Path("signoff/pending"), type=Path)

    library = command("library", "characterise every listed cell and merge them")
    library.add_argument("cells", type=Path)
    library.add_argument("--corner", default="typ")
    library.add_argument("--constraints", choices=("whole", "corners"), default="whole",
                        help="constraint and pulse-width tables of sequential cells at every index point, or at "
                        "the first and last of each axis")
    library.add_argument("--held-out", choices=("all", "corners"), default="all",
                         help="held-out constraint points at the midpoint of every interval pair, or of the four "
                         "corner interval pairs of each table (the first and last interval of a pulse width)")

    compare = command("compare", "worst differences between the cell models of two runs")
    compare.add_argument("old", type=Path, help="the ecsm folder of the older run")
    compare.add_argument("new", type=Path, help="the ecsm folder of the newer run")
    compare.add_argument("--cells", required=True, help="cells separated by commas")
    compare.add_argument("--corner", default="typ", help="a corner, or corners separated by commas")

    paths = command("paths", "time the chains of sta/ in OpenSTA against ngspice")
    paths.add_argument("library", type=Path)
    paths.add_argument("--chains", nargs="+", type=Path, required=True)
    paths.add_argument("--corner", default="typ", help="the corner of the library, whose models the chains run with")

    mapping = command("map", "map synth/comparator.v onto a Liberty with Yosys and prove it equal to the RTL")
    mapping.add_argument("library", type=Path)
    mapping.add_argument("--corner", default="typ", help="the corner of the library, which names the report's folder")
    return parser


# The modules load on demand, because the matrix commands need numpy and the arc runs do not.
COMMANDS = {
    "defects": ("bidex.cellaware.defects", "defects_command"),
    "switch": ("bidex.cellaware.switch", "switch_command"),
    "matrix": ("bidex.cellaware.sequences", "matrix_command"),
    "ecsm": ("bidex.timing.library", "ecsm_command"),
    "playback": ("bidex.timing.playback", "playback_command"),
    "pending": ("bidex.pending", "pending_command"),
    "qa": ("bidex.qa", "qa_command"),
    "bench": ("bidex.bench", "bench_command"),
    "map": ("bidex.flow.mapping", "map_command"),
    "paths": ("bidex.flow.paths", "paths_command"),
    "library": ("bidex.timing.library", "library_command"),
    "compare": ("bidex.timing.compare", "compare_command"),
}


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        from bidex.base.kit import Kit

        kit = Kit(args.kit)
        module, name = COMMANDS[args.command]
        getattr(importlib.import_module(module), name)(kit, args)
    except BidexError as error:
        print(f"bidex: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
