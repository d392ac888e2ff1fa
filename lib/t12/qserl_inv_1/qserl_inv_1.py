"""qserl_inv_1: QSERL inverter, Y = !A, with its clamp diodes between the logic pair and Y."""

from t12.tech.cell import CellLayout, run
from t12.tech.laygo import KLAYOUT_FEOL, LayoutError
from t12.tech.template import nm

DIODE_N = dict(device="nfet_01v8_lvt", w=0.9, l=0.35, fingers=2, diode=True, head="top")
DIODE_P = dict(device="pfet_01v8_lvt", w=1.0, l=0.35, fingers=2, diode=True, head="bottom")
LOGIC_N = dict(device="nfet_01v8", w=1.0, l=0.15, fingers=1)
LOGIC_P = dict(device="pfet_01v8", w=1.0, l=0.15, fingers=1)

A_TRACK = 0
A_MET1_TRACKS = (4, 7)
Y_MET1_TRACKS = (3, 8)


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
    mcon = tech.rule("ct.1")
    m1_over = tech.rule("m1.4")
    m1_end = tech.rule("m1.5")
    via = tech.rule("via.1a")
    via_end = tech.rule("via.5a")
    via_side = tech.rule("via.4a")

    def up(value):
        return value + (-value % grid)

    def holds_mcon(column, y):
        # an mcon centred at y lies wholly on the column's li1
        _, y0, _, y1 = column
        return y0 <= y - mcon // 2 and y + mcon // 2 <= y1

    rows = {name: tech.generate("mos", name, **params) for name, params in (
        ("dn", DIODE_N), ("dp", DIODE_P), ("mn", LOGIC_N), ("mp", LOGIC_P))}

    def pin_y(row, pin, side):
        (x0, y0), (x1, y1) = rows[row].pins[pin].xy
        return y0 if side == "bottom" else y1

    # x: the logic pair at the left edge under the A strip, the diodes right of it, Y on the
    # first li1 track clear of the diodes
    a_x = tech.li1_x(A_TRACK)
    # the gate contact's npc keeps half of npc.2 from the edge, for a flipped neighbour's contact
    gate_offset = rows["mn"].pins["g0"].xy[0][0]
    contact_reach = tech.rule("licon.1") + tech.rule("licon.15") - gate_offset
    logic_x = up(max(diff_space // 2, nm(tech.template.gate_edge_clearance) - gate_offset,
                     tech.rule("npc.2") // 2 + contact_reach))
    logic_right = logic_x + rows["mn"].native_elements["diff"].xy[1][0]
    diode_x = up(logic_right + diode_to_logic)
    diode_right = diode_x + max(rows[name].native_elements["diff"].xy[1][0] for name in ("dn", "dp"))
    column_right = diode_x + max(rows[name].pins[f"sd{params['fingers']}"].xy[1][0]
                                 for name, params in (("dn", DIODE_N), ("dp", DIODE_P)))
    y_track = -(-(column_right + li_space + half - tech.li1_x(0)) // tech.site_width)
    y_x = tech.li1_x(y_track)
    right = max(diode_right + diff_space // 2, diode_right + lvtn_over + lvtn_end, y_x + half + li_space // 2)
    sites = -(-right // tech.site_width)
    cell = CellLayout(tech, "qserl_inv_1", sites=sites)

    # y: diodes as far from the well boundary as their lvtn allows, heads facing it; the logic
    # pair clear of the rails' li1 and of the A strip between them
    vgnd_top = tech.rail_li1("VGND")[1]
    vpwr_bottom = tech.rail_li1("VPWR")[0]
    n_y = up(max(lvtn_end + lvtn_over, vgnd_top + li_space - pin_y("dn", "sd0", "bottom")))
    p_y = tech.site_height - lvtn_end - lvtn_over - nm(DIODE_P["w"])
    p_y -= p_y % grid
    a_bottom = tech.met1_y(A_MET1_TRACKS[0]) - half
    a_top = tech.met1_y(A_MET1_TRACKS[1]) + half
    mn_y = up(vgnd_top + li_space - pin_y("mn", "sd0", "bottom"))
    if mn_y + pin_y("mn", "sd0", "top") + li_space > a_bottom:
        raise LayoutError(f"the logic nfet's columns end within li.3 of the A strip at y {a_bottom} nm")
    mp_y = up(a_top + li_space - pin_y("mp", "sd0", "bottom"))
    if mp_y + pin_y("mp", "sd0", "top") + li_space > vpwr_bottom:
        raise LayoutError(f"the logic pfet at y {mp_y} nm ends within li.3 of the VPWR rail's li1")

    # the two heads face each other across the well boundary, each in its own npc
    npc_gap = (p_y + rows["dp"].native_elements["head_npc"].xy[0][1]) - (
        n_y + rows["dn"].native_elements["head_npc"].xy[1][1])
    if npc_gap < tech.rule("npc.2"):
        raise LayoutError(f"the diode heads' npc lie {npc_gap} nm apart, closer than npc.2")

    dn = cell.place("mos", "DN", (diode_x, n_y), **DIODE_N)
    dp = cell.place("mos", "DP", (diode_x, p_y), **DIODE_P)
    gap = (mp_y - endcap) - (mn_y + nm(LOGIC_N["w"]) + endcap)
    mn = cell.place("mos", "MN", (logic_x, mn_y), head="top", extend=gap / 1000, **LOGIC_N)
    mp = cell.place("mos", "MP", (logic_x, mp_y), head="bottom", **LOGIC_P)

    # PCB and PC: a via1 from the met2 rail onto the logic source
    for logic, net in ((mn, "PCB"), (mp, "PC")):
        y = tech.met1_y(tech.template.power_clock[net].met1_track)
        source = cell.box(logic, "sd0")
        xc = (source[0] + source[2]) // 2
        if not holds_mcon(source, y):
            raise LayoutError(f"{net}'s met1 track at y {y} nm misses the logic source column")
        cell.rect("met1", xc - via // 2 - via_end, y - via // 2 - via_side,
                  xc + via // 2 + via_end, y + via // 2 + via_side)
        cell.rect("mcon", xc - mcon // 2, y - mcon // 2, xc + mcon // 2, y + mcon // 2)
        cell.rect("via", xc - via // 2, y - via // 2, xc + via // 2, y + via // 2)

    # the nodes between each logic drain and its diode's sources, on the met1 track next to the
    # power-clock landing; the diode's drain column between its sources keeps them off li1
    for logic, diode, params, step, net in ((mn, dn, DIODE_N, 1, "PCB"), (mp, dp, DIODE_P, -1, "PC")):
        y = tech.met1_y(tech.template.power_clock[net].met1_track + step)
        columns = [cell.box(logic, "sd1")] + [cell.box(diode, f"sd{k}")
                                              for k in range(0, params["fingers"] + 1, 2)]
        centres = [(x0 + x1) // 2 for x0, _, x1, _ in columns]
        for column, xc in zip(columns, centres):
            if not holds_mcon(column, y):
                raise LayoutError(f"met1 track at y {y} nm misses a column of the node beside {net}")
            cell.rect("mcon", xc - mcon // 2, y - mcon // 2, xc + mcon // 2, y + mcon // 2)
        cell.rect("met1", centres[0] - mcon // 2 - m1_over, y - mcon // 2 - m1_end,
                  centres[-1] + mcon // 2 + m1_over, y + mcon // 2 + m1_end)

    # input: gate contact left of the logic gate, on the A strip over the logic source columns
    gate_left = cell.box(mn, "g0")[0]
    contact_y = (a_bottom + a_top) // 2
    contact = cell.place("gate_contact", "GA", (gate_left - tech.rule("licon.1") // 2, contact_y))
    cx0, cy0, cx1, cy1 = cell.box(contact, "g")
    cell.pin("A", "li1", [(a_x - half, a_bottom, a_x + half, a_top),
                          (a_x - half, cy0, max(cx1, a_x + half), cy1)],
             label_at=(a_x, contact_y))

    # output: both diode head bars run right to the Y strip
    y_bottom = tech.met1_y(Y_MET1_TRACKS[0]) - half
    y_top = tech.met1_y(Y_MET1_TRACKS[1]) + half
    boxes = [(y_x - half, y_bottom, y_x + half, y_top)]
    for diode in (dn, dp):
        bx0, by0, bx1, by1 = cell.box(diode, "d")
        if not (y_bottom <= by0 and by1 <= y_top):
            raise LayoutError(f"a diode head bar at y {by0} to {by1} nm lies off the Y strip")
        boxes.append((bx1 - half, by0, y_x + half, by1))
    cell.pin("Y", "li1", boxes, label_at=(y_x, contact_y))

    # bodies, labelled under the rails
    cell.body_pins(a_x)
    return cell


if __name__ == "__main__":
    raise SystemExit(run(generate))
