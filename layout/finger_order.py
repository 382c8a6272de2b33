# Drawn finger order of the dual preamplifier's input array

import argparse
import os
import re
import sys
from pathlib import Path

GDS = Path("build/gds/olotail_dualpre.gds")
CELL = "olotail_dualpre"
SIDES = {"A": "in_a", "B": "in_b"}
GROUND = "vss"

# GDS layers: polygons, and the label purpose of each metal
POLYGONS = {"active": (1, 0), "poly": (5, 0), "contact": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
            "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
            "poly_resistor": (128, 0)}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}


class MeasurementError(Exception):
    pass


def expected_order(fingers):
    """Gate net of each finger for ABBA finger pairs around shared drains, with a grounded dummy at each end."""
    if fingers < 4 or fingers % 2:
        raise MeasurementError(f"an array of {fingers} fingers cannot hold finger pairs between two dummies")
    order = [GROUND]
    for pair in range((fingers - 2) // 2):
        order += [SIDES["ABBA"[pair % 4]]] * 2
    return order + [GROUND]


def extract(path, cell_name=CELL):
    """Nets of the layout, with the channel boxes; the gate and diffusion layers for probing."""
    try:
        import klayout.db as db
    except ImportError:
        raise MeasurementError("the klayout Python module is missing") from None
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None
    if not layout.has_cell(cell_name):
        raise MeasurementError(f"{path} has no cell {cell_name}")
    top = layout.cell(cell_name)

    # Connect the layers from diffusion and poly up to Metal5
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    shapes = {name: l2n.make_polygon_layer(layout.layer(*pair), name) for name, pair in POLYGONS.items()}
    texts = {name: l2n.make_text_layer(layout.layer(*pair), name + "_label") for name, pair in TEXTS.items()}
    poly = shapes["poly"] - shapes["poly_resistor"]
    diffusion = shapes["active"] - poly
    l2n.register(poly, "gate_poly")
    l2n.register(diffusion, "diffusion")
    stack = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]
    for layer in [poly, diffusion, shapes["contact"]] + [shapes[name] for name in stack]:
        l2n.connect(layer)
    l2n.connect(shapes["contact"], poly)
    l2n.connect(shapes["contact"], diffusion)
    l2n.connect(shapes["contact"], shapes["metal1"])
    for lower, via, upper in zip(stack[0::2], stack[1::2], stack[2::2]):
        l2n.connect(shapes[lower], shapes[via])
        l2n.connect(shapes[via], shapes[upper])
    for name, text in texts.items():
        l2n.connect(shapes[name], text)
    l2n.extract_netlist()

    channels = [polygon.bbox().to_dtype(layout.dbu) for polygon in (shapes["active"] & poly).merged().each()]
    return l2n, poly, diffusion, channels, db


def net_name(l2n, layer, point, db):
    net = l2n.probe_net(layer, db.DPoint(point[0], point[1]))
    return net.name if net is not None and net.name else None


def measure(path, cell_name=CELL):
    """Finger count, wrongly connected fingers, centroid distance and current direction of the input array."""
    l2n, poly, diffusion, channels, db = extract(path, cell_name)
    gates = []
    for box in channels:
        centre = box.center()
        gates.append((box, net_name(l2n, poly, (centre.x, centre.y), db)))
    inputs = [(box, name) for box, name in gates if name in SIDES.values()]
    for side in SIDES.values():
        if not any(name == side for _, name in inputs):
            raise MeasurementError(f"no channel has its gate on {side}")

    # The array: the unbroken run of channels of the input fingers' height that holds them all, its ends the dummies
    bottom, top = inputs[0][0].bottom, inputs[0][0].top
    row = sorted(((box, name) for box, name in gates
                  if abs(box.bottom - bottom) < 0.002 and abs(box.top - top) < 0.002), key=lambda item: item[0].left)
    if len(row) < 4:
        raise MeasurementError(f"only {len(row)} channels in the input fingers' row")
    gaps = [b.center().x - a.center().x for (a, _), (b, _) in zip(row, row[1:])]
    pitch = sorted(gaps)[len(gaps) // 2]
    runs, start = [], 0
    for index, gap in enumerate(gaps):
        if gap > 1.5 * pitch:
            runs.append(row[start:index + 1])
            start = index + 1
    runs.append(row[start:])
    holding = [run for run in runs if any(name in SIDES.values() for _, name in run)]
    if len(holding) != 1:
        raise MeasurementError(f"the input fingers lie in {len(holding)} separate runs of channels")
    array = holding[0]
    if sum(1 for _, name in array if name in SIDES.values()) != len(inputs):
        raise MeasurementError("some input fingers lie outside the array's row")
    expected = expected_order(len(array))
    wrong = sum(1 for (_, name), want in zip(array, expected) if name != want)

    # Centroids of each side's channels, blind to any swap that keeps both
    centres = {side: [box.center().x for box, name in array if name == net] for side, net in SIDES.items()}
    centroid = {side: sum(xs) / len(xs) for side, xs in centres.items()}

    # Current direction: the source is the diffusion on ground beside the channel. Where the two
    # fingers beside every drain belong to one side, as LVS requires here, each side sums to zero,
    # so the count only moves for fingers that have drains of their own.
    direction = {side: 0 for side in SIDES}
    for box, name in array:
        side = next((side for side, net in SIDES.items() if net == name), None)
        if side is None:
            continue
        y = box.center().y
        left = net_name(l2n, diffusion, (box.left - 0.05, y), db)
        right = net_name(l2n, diffusion, (box.right + 0.05, y), db)
        if left != GROUND and right != GROUND:
            raise MeasurementError(f"the finger at x = {box.center().x:.3f} um has no grounded source")
        if left != right:
            direction[side] += 1 if left == GROUND else -1

    return {
        "fingers": len(array),
        "fingers_a": len(centres["A"]),
        "fingers_b": len(centres["B"]),
        "width_a_um": sum(box.height() for box, name in array if name == SIDES["A"]),
        "width_b_um": sum(box.height() for box, name in array if name == SIDES["B"]),
        "wrong_fingers": wrong,
        "centroid_distance_um": abs(centroid["A"] - centroid["B"]),
        "direction_a": direction["A"],
        "direction_b": direction["B"],
        "direction_imbalance": max(abs(direction["A"]), abs(direction["B"])),
    }, "".join("AB"[list(SIDES.values()).index(name)] if name in SIDES.values() else "d" if name == GROUND else "?"
               for _, name in array)


def netlist_widths(path, cell_name=CELL):
    """Total NMOS channel width (um) on each input net in the cell's extracted netlist."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text(errors="replace")
    body = re.search(rf"(?ims)^\.subckt\s+{cell_name}\s.*?^\.ends", text)
    if body is None:
        raise MeasurementError(f"{path} holds no subcircuit {cell_name}")
    widths = {side: 0.0 for side in SIDES}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0][0] in "xXmM" or "sg13_lv_nmos" not in words:
            continue
        width = re.search(r"\bw=([\d.]+)(u?)", line)
        if width is None:
            raise MeasurementError(f"no width in {line.strip()}")
        for side, net in SIDES.items():
            if words[2] == net:
                widths[side] += float(width.group(1)) * (1.0 if width.group(2) else 1e6)
    return widths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the drawn finger order of olotail_dualpre's input array")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist whose input widths must agree with the GDS (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    print(f"reading {arguments.gds}")
    try:
        figures, order = measure(arguments.gds, arguments.cell)

        # The extracted netlist must hold the same input devices as the measured GDS
        if arguments.netlist:
            print(f"reading {arguments.netlist}")
            widths = netlist_widths(Path(arguments.netlist), arguments.cell)
            for side, width in widths.items():
                drawn = figures[f"width_{side.lower()}_um"]
                if abs(width - drawn) > 0.01 * drawn:
                    raise MeasurementError(f"the netlist has {width:g} um on {SIDES[side]}, the GDS {drawn:g} um")
        else:
            print("no extracted netlist given: the GDS is not compared with one")
    except MeasurementError as error:
        print(f"finger order: {error}", file=sys.stderr)
        return 1
    print(f"drawn order (d: grounded dummy): {order}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
