import csv
import io
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from bidex.base.files import write_atomic
from bidex.base.netlist import SUPPLIES


@dataclass(frozen=True)
class Defect:
    kind: str
    name: str
    device: str | None = None
    nets: tuple = ()
    resistances: tuple = ()
    finger: int | None = None


# Signal nets keep the order of cell.nets() and the rails go last, so that a short reads
# signal first (short Y-VSS, short net1-VDD), as in the technique page and the plan.
def short_nets(cell):
    nets = cell.nets()
    return [net for net in nets if net not in SUPPLIES] + [net for net in nets if net in SUPPLIES]


def defect_list(cell, opens=True, shorts=True, r_short=(1e3, 1e4), fingers=False):
    defects = []

    # TRANSISTOR DEFECTS
    if opens:
        for device in cell.devices:
            defects.append(Defect("open", f"open {device.name}", device=device.name))
        for device in cell.devices:
            defects.append(Defect("stuck_on", f"on {device.name}", device=device.name))

    # SHORTS
    if shorts:
        resistances = tuple(float(value) for value in r_short)
        for first, second in combinations(short_nets(cell), 2):
            if {first, second} == set(SUPPLIES):
                continue
            defects.append(Defect("short", f"short {first}-{second}", nets=(first, second), resistances=resistances))

    # FINGER OPENS
    if fingers:
        for device in cell.devices:
            if device.ng > 1 and cell.output in (device.drain, device.source):
                for finger in range(1, device.ng + 1):
                    defects.append(Defect("finger_open", f"finger {device.name}/{finger}", device=device.name, finger=finger))
    return defects


# TEXT

def ohms(value):
    for scale, suffix in ((1e6, "meg"), (1e3, "k")):
        if abs(value) >= scale:
            return f"{value / scale:g}{suffix}"
    return f"{value:g}"


def resistance_text(values):
    return "/".join(ohms(value) for value in values)


def where(defect):
    if defect.kind == "short":
        return "-".join(defect.nets)
    if defect.kind == "finger_open":
        return f"{defect.device} finger {defect.finger}"
    return defect.device


def defect_table(cell, defects, r_short):
    rows = [("kind", "name", "device or nets", "resistances")]
    for defect in defects:
        rows.append((defect.kind, defect.name, where(defect), resistance_text(defect.resistances)))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    lines = [f"{cell.name}: {len(defects)} defects, shorts at {resistance_text(r_short)} ohm"]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return "\n".join(lines) + "\n"


def defect_csv(defects):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(("kind", "name", "device", "nets", "resistances", "finger"))
    for defect in defects:
        writer.writerow((
            defect.kind, defect.name, defect.device or "", " ".join(defect.nets),
            resistance_text(defect.resistances), "" if defect.finger is None else defect.finger,
        ))
    return buffer.getvalue()


# COMMAND

def defects_command(kit, args):
    opens, shorts = args.opens, args.shorts
    if not opens and not shorts:
        opens = shorts = True
    cell = kit.cell(args.cell)
    defects = defect_list(cell, opens=opens, shorts=shorts, r_short=args.r_short, fingers=args.fingers)
    sys.stdout.write(defect_table(cell, defects, args.r_short))
    path = Path(args.build) / "defects" / f"{cell.name}.csv"
    write_atomic(path, defect_csv(defects))
    print(f"bidex: {cell.name}: {len(defects)} defects written to {path}", file=sys.stderr)
