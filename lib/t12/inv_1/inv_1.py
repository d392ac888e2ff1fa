"""inv_1: static CMOS inverter, Y = !A, three sites."""

from t12.tech.cell import CellLayout, run
from t12.tech.laygo import KLAYOUT_FEOL
from t12.tech.template import nm

NMOS = dict(device="nfet_01v8", w=0.65, l=0.15, fingers=1)
PMOS = dict(device="pfet_01v8", w=1.0, l=0.15, fingers=1)


def generate(tech):
    cell = CellLayout(tech, "inv_1", sites=3)
    li_space = tech.rule("li.3")
    half = tech.rule("li.1") // 2
    endcap = tech.rule("poly.8", KLAYOUT_FEOL)
    vgnd_top = tech.rail_li1("VGND")[1]
    vpwr_bottom = tech.rail_li1("VPWR")[0]
    well = nm(tech.template.wells.well_boundary)

    # A on track 0 over met1 tracks 4 to 6, Y on track 2
    a_track, y_track = tech.li1_x(0), tech.li1_x(2)
    a_bottom, a_top = tech.met1_y(4) - half, tech.met1_y(6) + half

    # rows: the gate on track 1, drain columns clear of the rails, the pmos source clear of A
    probe = {name: tech.generate("mos", name, **params) for name, params in (("n", NMOS), ("p", PMOS))}
    gate_offset = probe["n"].pins["g0"].xy[0][0]
    x = tech.li1_x(1) - nm(NMOS["l"]) // 2 - gate_offset
    y_n = vgnd_top + li_space - probe["n"].pins["sd1"].xy[0][1]
    y_p = a_top + li_space - probe["p"].pins["sd0"].xy[0][1]
    y_n += -y_n % tech.grid
    y_p += -y_p % tech.grid
    gap = (y_p - endcap) - (y_n + nm(NMOS["w"]) + endcap)
    nmos = cell.place("mos", "MN", (x, y_n), head="top", extend=gap / 1000, **NMOS)
    pmos = cell.place("mos", "MP", (x, y_p), head="bottom", **PMOS)

    # sources to the rails
    x0, _, x1, y1 = cell.box(nmos, "sd0")
    cell.rect("li1", x0, 0, x1, y1)
    x0, y0, x1, _ = cell.box(pmos, "sd0")
    cell.rect("li1", x0, y0, x1, vpwr_bottom + half)

    # input: gate contact at the well boundary, its li1 reaching the pin
    contact = cell.place("gate_contact", "GA", (cell.box(nmos, "g0")[0] - tech.rule("licon.1") // 2, well))
    _, cy0, cx1, cy1 = cell.box(contact, "g")
    cell.pin("A", "li1", [(a_track - half, a_bottom, a_track + half, a_top),
                          (a_track - half, cy0, cx1, cy1)], label_at=(a_track, well))

    # output: both drains and track 2
    dx0, ny0, _, _ = cell.box(nmos, "sd1")
    _, _, _, py1 = cell.box(pmos, "sd1")
    cell.pin("Y", "li1", [(dx0, ny0, y_track + half, py1)], label_at=(y_track, well))

    # bodies, labelled under the rails
    cell.body_pins(a_track)
    return cell


if __name__ == "__main__":
    raise SystemExit(run(generate))
