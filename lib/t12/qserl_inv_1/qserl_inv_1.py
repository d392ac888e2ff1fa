"""qserl_inv_1: QSERL inverter, Y = !A, with its clamp diodes to PC and PCB."""

from t12.tech.cell import CellLayout, run
from t12.tech.laygo import KLAYOUT_FEOL, LayoutError
from t12.tech.template import nm

DIODE_N = dict(device="nfet_01v8_lvt", w=0.9, l=0.35, fingers=2, diode=True, head="top")
DIODE_P = dict(device="pfet_01v8_lvt", w=1.0, l=0.35, fingers=2, diode=True, head="bottom")
LOGIC_N = dict(device="nfet_01v8", w=1.0, l=0.15, fingers=1)
LOGIC_P = dict(device="pfet_01v8", w=1.0, l=0.15, fingers=1)

A_TRACK = 0


def generate(tech):
    grid = tech.grid
    half = tech.rule("li.1") // 2
    li_space = tech.rule("li.3")
    diff_space = tech.rule("difftap.3")
    lvtn_over = tech.rule("lvtn.4b")
    lvtn_end = nm(tech.template.implants["lvtn"].end_clearance)
    # The KLayout deck holds lvtn 0.235 um from pfet source/drain though its message says
    # 0.18, so the logic diffusion keeps Magic's lvtn.3b (0.415, lvt FET to other S/D),
    # which is lvtn.4b plus that distance, from the diode diffusion.
    diode_to_logic = max(diff_space, tech.rule("lvtn.3b", "sky130A.tech"))
    endcap = tech.rule("poly.8", KLAYOUT_FEOL)
    contact_height = tech.rule("licon.1") + 2 * tech.rule("li.5")

    def up(value):
        return value + (-value % grid)

    rows = {name: tech.generate("mos", name, **params) for name, params in (
        ("dn", DIODE_N), ("dp", DIODE_P), ("mn", LOGIC_N), ("mp", LOGIC_P))}

    def pin_y(row, pin, side):
        (x0, y0), (x1, y1) = rows[row].pins[pin].xy
        return y0 if side == "bottom" else y1

    # x: the A strip, then both diodes, then the logic pair with Y on its track
    a_x = tech.li1_x(A_TRACK)
    diode_x = up(max(a_x + half + li_space - rows["dn"].pins["sd0"].xy[0][0],
                     lvtn_end + lvtn_over))
    diode_right = diode_x + max(rows[name].native_elements["diff"].xy[1][0] for name in ("dn", "dp"))
    logic_x = up(diode_right + diode_to_logic)

    # Y on the first li1 track whose strip stays right of the drain column's left edge; the
    # cell ends half a diffusion space past the logic diffusion and gate edge_clearance past its gate
    drain_left = logic_x + rows["mn"].pins["sd1"].xy[0][0]
    y_track = -(-(drain_left + half - tech.li1_x(0)) // tech.site_width)
    y_x = tech.li1_x(y_track)
    logic_diff = rows["mn"].native_elements["diff"].xy
    gate = rows["mn"].pins["g0"].xy
    right = max(logic_x + logic_diff[1][0] + diff_space // 2,
                logic_x + gate[1][0] + nm(tech.template.gate_edge_clearance),
                y_x + half + li_space // 2)
    sites = -(-right // tech.site_width)
    cell = CellLayout(tech, "qserl_inv_1", sites=sites)

    # y: the n diode clear of the bottom edge, its head bar below the A run, the p diode's
    # head bar above it, and the p diode clear of the top edge
    vgnd_top = tech.rail_li1("VGND")[1]
    n_y = up(max(lvtn_end + lvtn_over, vgnd_top + li_space - pin_y("dn", "sd0", "bottom")))
    n_bar_top = n_y + pin_y("dn", "d", "top")
    run_bottom = n_bar_top + li_space
    run_top = run_bottom + contact_height
    p_bar_bottom = run_top + li_space
    p_y = up(p_bar_bottom - pin_y("dp", "d", "bottom"))
    p_top = p_y + nm(DIODE_P["w"])
    if p_top + lvtn_over > tech.site_height - lvtn_end:
        raise LayoutError(f"the p diode ends at y {p_top} nm, so its lvtn passes the end clearance")

    dn = cell.place("mos", "DN", (diode_x, n_y), **DIODE_N)
    dp = cell.place("mos", "DP", (diode_x, p_y), **DIODE_P)

    # logic pair on one gate column, each level with its diode
    gap = (p_y - endcap) - (n_y + nm(LOGIC_N["w"]) + endcap)
    mn = cell.place("mos", "MN", (logic_x, n_y), head="top", extend=gap / 1000, **LOGIC_N)
    mp = cell.place("mos", "MP", (logic_x, p_y), head="bottom", **LOGIC_P)

    # VN and VP: each diode's head bar runs over to the logic source
    for diode, logic, top in ((dn, mn, True), (dp, mp, False)):
        bx0, by0, bx1, by1 = cell.box(diode, "d")
        sx0, sy0, sx1, sy1 = cell.box(logic, "sd0")
        cell.rect("li1", bx1 - half, by0, sx1, by1)
        if top:
            cell.rect("li1", sx0, sy1 - half, sx1, by1)
        else:
            cell.rect("li1", sx0, by0, sx1, sy0 + half)

    # PCB and PC: met1 landings on their tracks under the met2 rails, over the diode sources
    mcon = tech.rule("ct.1")
    via = tech.rule("via.1a")
    via_end = tech.rule("via.5a")
    via_side = tech.rule("via.4a")
    for diode, params, net in ((dn, DIODE_N, "PCB"), (dp, DIODE_P, "PC")):
        y = tech.met1_y(tech.template.power_clock[net].met1_track)
        sources = [cell.box(diode, f"sd{k}") for k in range(0, params["fingers"] + 1, 2)]
        centres = [(x0 + x1) // 2 for x0, _, x1, _ in sources]
        cell.rect("met1", centres[0] - via // 2 - via_end, y - via // 2 - via_side,
                  centres[-1] + via // 2 + via_end, y + via // 2 + via_side)
        for (x0, y0, x1, y1), xc in zip(sources, centres):
            cell.rect("li1", x0, min(y0, y - mcon // 2), x1, max(y1, y + mcon // 2))
            cell.rect("mcon", xc - mcon // 2, y - mcon // 2, xc + mcon // 2, y + mcon // 2)
            cell.rect("via", xc - via // 2, y - via // 2, xc + via // 2, y + via // 2)

    # input: gate contact left of the logic gate, its li1 running to the A strip
    gate_left = cell.box(mn, "g0")[0]
    contact_y = (run_bottom + run_top) // 2
    contact = cell.place("gate_contact", "GA", (gate_left - tech.rule("licon.1") // 2, contact_y))
    cx0, cy0, cx1, cy1 = cell.box(contact, "g")
    a_bottom = min(tech.met1_y(3) - half, run_bottom)
    a_top = max(tech.met1_y(8) + half, run_top)
    cell.pin("A", "li1", [(a_x - half, a_bottom, a_x + half, a_top),
                          (a_x - half, run_bottom, cx1, run_top)],
             label_at=(a_x, contact_y))

    # output: both drains and the Y track
    dx0, ny0, dx1, _ = cell.box(mn, "sd1")
    _, _, _, py1 = cell.box(mp, "sd1")
    cell.pin("Y", "li1", [(min(dx0, y_x - half), ny0, max(dx1, y_x + half), py1)],
             label_at=(y_x, contact_y))

    # bodies, labelled under the rails
    cell.body_pins(a_x)
    return cell


if __name__ == "__main__":
    raise SystemExit(run(generate))
