# Finger-order test layouts
#
# Writes small GDS files of an input array with known answers for layout/finger_order.py into a folder that
# tests/test_finger_order.py makes for each run, since the project commits no GDS. Fingers sit on a 1 um
# pitch, so a finger pair's pitch is 2 um. Run with a Python that has the klayout module:
#     python3 tests/cases/fingers/generate.py FOLDER

import sys
from pathlib import Path

import klayout.db as db

ACTIVE, POLY, CONTACT, METAL1, LABEL1 = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25)
NETS = {"A": ("in_a", "da"), "B": ("in_b", "db")}


def abba(pairs):
    return "".join("ABBA"[j % 4] for j in range(pairs))


def draw(name, gates, columns=None, islands=None, cell_name="olotail_dualpre"):
    """Fingers with the given gate nets; shared diffusion columns, or one island per finger with (left, right) nets."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(text, x, y):
        cell.shapes(layout.layer(*LABEL1)).insert(db.DText(text, db.DTrans(x, y)))

    def contact(net, x, y):
        box(CONTACT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(METAL1, x - 0.15, y - 0.3, x + 0.15, y + 0.3)
        label(net, x, y)

    # Draw each finger with a gate pad on its own labelled Metal1
    for i, gate in enumerate(gates):
        box(POLY, i - 0.1, -0.5, i + 0.1, 2.5)
        box(POLY, i - 0.2, 2.5, i + 0.2, 3.0)
        box(CONTACT, i - 0.08, 2.67, i + 0.08, 2.83)
        box(METAL1, i - 0.2, 2.5, i + 0.2, 3.0)
        label(gate, i, 2.75)

    # Draw the diffusion
    if islands is None:
        box(ACTIVE, -0.75, 0.0, len(gates) - 0.25, 2.0)
        for c, net in enumerate(columns):
            contact(net, c - 0.5, 1.0)
    else:
        for i, (left, right) in enumerate(islands):
            box(ACTIVE, i - 0.45, 0.0, i + 0.45, 2.0)
            contact(left, i - 0.3, 1.0)
            contact(right, i + 0.3, 1.0)
    layout.write(str(HERE / name))
    print(f"wrote {name}")


def netlist(name, fingers_a, fingers_b, cell_name="olotail_dualpre"):
    """Extracted-style netlist with one 2 um device a finger on each input."""
    lines = [f"* {name}", f".subckt {cell_name} vdd vss in_a in_b"]
    for net, count, drain in (("in_a", fingers_a, "da"), ("in_b", fingers_b, "db"), ("vss", 2, "vss")):
        lines += [f"X{net}{i} {drain} {net} vss vss sg13_lv_nmos w=2u l=0.2u" for i in range(count)]
    (HERE / name).write_text("\n".join(lines + [f".ends {cell_name}", ""]))
    print(f"wrote {name}")


def pairs_array(order, left_dummy="vss", right_dummy="vss"):
    """Gates and shared columns of finger pairs around shared drains, with a dummy at each end."""
    gates = [left_dummy] + [NETS[side][0] for side in order for _ in range(2)] + [right_dummy]
    columns = ["vss", "vss"]
    for side in order:
        columns += [NETS[side][1], "vss"]
    return gates, columns + ["vss"]


def island_array(order, sources):
    """One island per finger; sources holds 'L' or 'R' for each input finger in turn."""
    gates, islands, turn = ["vss"], [("vss", "vss")], iter(sources)
    for side in order:
        for _ in range(2):
            gates.append(NETS[side][0])
            drain = NETS[side][1]
            islands.append(("vss", drain) if next(turn) == "L" else (drain, "vss"))
    return gates + ["vss"], islands + [("vss", "vss")]


if __name__ == "__main__":
    HERE = Path(sys.argv[1])
    HERE.mkdir(parents=True, exist_ok=True)

    draw("abba_6pairs.gds", *pairs_array(abba(6)))
    draw("abba_10pairs.gds", *pairs_array(abba(10)))
    draw("split_6pairs.gds", *pairs_array("AAABBB"))
    draw("dummy_on_b_6pairs.gds", *pairs_array(abba(6), left_dummy="in_b"))
    draw("other_cell.gds", *pairs_array(abba(6)), cell_name="olotail_other")
    draw("no_b_gates.gds", *pairs_array("AAAAAA"))
    gates, columns = pairs_array(abba(6))
    draw("odd_array.gds", gates + ["vss"], columns + ["vss"])

    # Current direction, ABBAAB: every A finger and one B pair with the source left (a = +6, b = +2)
    gates, islands = island_array(abba(6), "LLLLLRLLLLLR")
    draw("islands_a_left.gds", gates, islands=islands)

    # The other order: every B finger and two A fingers with the source right (a = -2, b = -6)
    gates, islands = island_array(abba(6), "RRRRRRLRLRRR")
    draw("islands_b_right.gds", gates, islands=islands)

    # Extracted netlists beside abba_6pairs.gds: one that agrees, one a finger short on in_b
    netlist("abba_6pairs.spice", 6, 6)
    netlist("short_b_6pairs.spice", 6, 5)

    # Unreadable files
    text = (HERE / "abba_6pairs.gds").read_bytes()
    (HERE / "truncated.gds").write_bytes(text[: len(text) // 2])
    (HERE / "garbled.gds").write_bytes(bytes((i * 37 + 11) % 256 for i in range(2048)))
    print("wrote truncated.gds, garbled.gds")
