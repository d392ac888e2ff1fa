"""tapvpwrvgnd_1: well taps, VGND to the p-well and VPWR to the n-well, one site."""

from t12.tech.cell import CellLayout, run
from t12.tech.template import nm

# tap columns (bottom, length) in um, each well inside its swapped implant band
PTAP = (0.51, 0.75)
NTAP = (2.60, 0.90)


def generate(tech):
    cell = CellLayout(tech, "tapvpwrvgnd_1", sites=1, tap=True)
    x = tech.li1_x(0) - tech.rule("licon.1") // 2
    rail_centres = {net: sum(tech.rail_li1(net)) // 2 for net in ("VGND", "VPWR")}

    # each tap's li1 runs into its rail
    for name, (bottom, length), net in (("TP", PTAP, "VGND"), ("TN", NTAP, "VPWR")):
        tap = cell.place("tap", name, (x, nm(bottom)), length=length)
        x0, y0, x1, y1 = cell.box(tap, "t")
        cell.rect("li1", x0, min(y0, rail_centres[net]), x1, max(y1, rail_centres[net]))
    return cell


if __name__ == "__main__":
    raise SystemExit(run(generate))
