"""laygo2 grids and user-defined templates of the t12 template on SKY130."""

import numpy as np
from laygo2.object.database import Design, TemplateLibrary
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from t12.tech.template import nm

# Magic gives poly.8 and licon.11 several device-specific values, so these come from this deck
KLAYOUT_FEOL = "sky130A.lydrc"

# device name: (diffusion polarity, low threshold)
DEVICES = {
    "nfet_01v8": ("n", False),
    "pfet_01v8": ("p", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8_lvt": ("p", True),
}


class LayoutError(Exception):
    pass


def box(x0, y0, x1, y1):
    return np.array([[x0, y0], [x1, y1]], dtype=int)


def rect(layer, x0, y0, x1, y1, purpose="drawing"):
    if x1 <= x0 or y1 <= y0:
        raise LayoutError(f"empty {layer} rectangle ({x0}, {y0}) ({x1}, {y1})")
    return Rect(xy=box(x0, y0, x1, y1), layer=[layer, purpose])


def stack(low, high, cut, spacing, enclosure, grid):
    """Cut positions along one axis: as many as fit in [low, high] with the enclosure, centred."""
    span = high - low - 2 * enclosure
    count = (span + spacing) // (cut + spacing)
    if count < 1:
        return []
    used = count * cut + (count - 1) * spacing
    start = low + enclosure + (span - used) // 2
    start -= start % grid
    return [start + k * (cut + spacing) for k in range(count)]


class Technology:
    """The t12 template as laygo2 grids and templates, in integer nanometres."""

    def __init__(self, template):
        self.template = template
        self.rules = template.rules
        site = template.site
        self.site_width = nm(site.width)
        self.site_height = nm(site.height)
        self.grid = nm(template.grid)

        # grids
        self.placement = PlacementGrid(
            name="t12_site",
            vgrid=OneDimGrid(name="site_x", scope=[0, self.site_width], elements=[0]),
            hgrid=OneDimGrid(name="site_y", scope=[0, self.site_height], elements=[0]),
        )
        li1 = template.tracks["li1"]
        self.li1_tracks = OneDimGrid(
            name="li1", scope=[0, nm(li1.pitch)], elements=[nm(li1.offset)])
        self.met1_tracks = OneDimGrid(
            name="met1", scope=[0, self.site_height],
            elements=[nm(y) for y in template.met1_y()])

        # templates
        self.templates = TemplateLibrary(name="t12_templates")
        for name, bbox, pins, generate in (
            ("mos", self._mos_bbox, self._mos_pins, self._mos),
            ("gate_contact", self._contact_bbox, self._contact_pins, self._contact),
            ("tap", self._tap_bbox, self._tap_pins, self._tap),
            ("rails", self._frame_bbox, self._no_pins, self._rails),
            ("power_clock", self._frame_bbox, self._no_pins, self._power_clock),
            ("wells", self._frame_bbox, self._no_pins, self._wells),
        ):
            self.templates.append(UserDefinedTemplate(
                name=name, bbox_func=bbox, pins_func=pins, generate_func=generate))

    def rule(self, name, deck=None):
        return nm(self.rules.value(name, deck))

    def rail_li1(self, net):
        """Bottom and top of a supply rail's li1."""
        rail = self.template.rails[net]
        half = nm(rail.li1_width) // 2
        return nm(rail.y) - half, nm(rail.y) + half

    def li1_x(self, track):
        return int(np.asarray(self.li1_tracks[track]).item())

    def met1_y(self, track):
        return int(np.asarray(self.met1_tracks[track]).item())

    def _instance(self, name, cellname, elements, pins, size, transform, params):
        return VirtualInstance(
            name=name, libname=self.template.name, cellname=cellname, xy=np.array([0, 0]),
            native_elements=elements, pins=pins, unit_size=np.asarray(size), transform=transform,
            params=params)

    def generate(self, template, name, **params):
        return self.templates[template].generate(name=name, params=params)

    def design(self, cellname, sites):
        design = Design(name=cellname, libname=self.template.name)
        design.params = {"sites": sites}
        return design

    # mos rows

    def _mos_geometry(self, params):
        device = params["device"]
        if device not in DEVICES:
            raise LayoutError(f"unknown device {device}; t12 rows take {', '.join(DEVICES)}")
        fingers = int(params.get("fingers", 1))
        if not 1 <= fingers <= 4:
            raise LayoutError(f"{device}: {fingers} fingers, a row has one to four")
        width = nm(params["w"])
        length = nm(params["l"])
        enclosure = self.rule("licon.5")
        cut = self.rule("licon.1")
        to_gate = self.rule("licon.11", KLAYOUT_FEOL)
        pitch = length + 2 * to_gate + cut
        if enclosure + cut + to_gate < self.rule("poly.7"):
            raise LayoutError("outer source/drain shorter than poly.7")
        diff_width = 2 * enclosure + cut + fingers * pitch
        columns = [enclosure + k * pitch for k in range(fingers + 1)]
        gates = [enclosure + cut + to_gate + k * pitch for k in range(fingers)]
        rows = stack(0, width, cut, self.rule("licon.2"), enclosure, self.grid)
        if not rows:
            raise LayoutError(f"{device}: W {params['w']} um holds no contact")
        return dict(device=device, fingers=fingers, width=width, length=length,
                    diff_width=diff_width, columns=columns, gates=gates, rows=rows, cut=cut)

    def _mos_bbox(self, params):
        geometry = self._mos_geometry(params)
        return box(0, 0, geometry["diff_width"], geometry["width"])

    def _mos_pins(self, params):
        return self._mos_build(params)[1]

    def _mos(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        elements, pins, geometry = self._mos_build(params)
        return self._instance(name, params["device"], elements, pins,
                              (geometry["diff_width"], geometry["width"]), transform, params)

    def _mos_build(self, params):
        g = self._mos_geometry(params)
        polarity, low_vt = DEVICES[g["device"]]
        cut, width, length = g["cut"], g["width"], g["length"]
        li_over = self.rule("li.5")
        endcap = self.rule("poly.8", KLAYOUT_FEOL)
        head = params.get("head", "top")
        extend = nm(params.get("extend", 0.0))
        diode = bool(params.get("diode", False))
        elements = {}
        pins = {}

        elements["diff"] = rect("diff", 0, 0, g["diff_width"], width)

        # source and drain columns
        top_cut = g["rows"][-1] + cut
        for k, x in enumerate(g["columns"]):
            for j, y in enumerate(g["rows"]):
                elements[f"licon_{k}_{j}"] = rect("licon1", x, y, x + cut, y + cut)
            column = rect("li1", x, g["rows"][0] - li_over, x + cut, top_cut + li_over)
            elements[f"sd_{k}"] = column
            pins[f"sd{k}"] = Pin(xy=column.xy, layer=["li1", "pin"], netname=f"sd{k}")

        # gates
        bottom = -endcap - (extend if head == "bottom" else 0)
        top = width + endcap + (extend if head == "top" else 0)
        if diode:
            bar = self._diode_head(g, polarity, elements, pins, head, li_over)
            bottom, top = (min(bottom, bar[0]), max(top, bar[1]))
        for k, x in enumerate(g["gates"]):
            gate = rect("poly", x, bottom, x + length, top)
            elements[f"gate_{k}"] = gate
            pins[f"g{k}"] = Pin(xy=gate.xy, layer=["poly", "pin"], netname=f"g{k}")

        if low_vt:
            grow = self.rule("lvtn.4b")
            elements["lvtn"] = rect("lvtn", -grow, -grow, g["diff_width"] + grow, width + grow)
        return elements, pins, g

    def _diode_head(self, g, polarity, elements, pins, head, li_over):
        """Tie every gate to the drain columns through a poly bar on the head side."""
        cut, width = g["cut"], g["width"]
        poly_over = self.rule("licon.8")
        poly_end = self.rule("licon.8a")
        npc_over = self.rule("licon.15")
        space = self.rule("li.3")
        # clear of the source columns' li1 and of the diffusion
        if head == "top":
            overhang = g["rows"][-1] + cut + li_over - width
        else:
            overhang = li_over - g["rows"][0]
        gap = max(overhang + space, self.rule("licon.14"))
        if polarity == "p":
            gap = max(gap, self.rule("licon.9 + psdm.5a"))
        gap += -gap % self.grid
        if head == "top":
            y0 = width + gap
        else:
            y0 = -gap - cut
        y1 = y0 + cut
        first, last = g["gates"][0], g["gates"][-1] + g["length"]
        centres = [x + g["length"] // 2 for x in g["gates"]]
        for k, xc in enumerate(centres):
            elements[f"head_licon_{k}"] = rect("licon1", xc - cut // 2, y0, xc + cut // 2, y1)
        left = min(first, centres[0] - cut // 2 - poly_over)
        right = max(last, centres[-1] + cut // 2 + poly_over)
        elements["head_poly"] = rect("poly", left, y0 - poly_end, right, y1 + poly_end)
        elements["head_npc"] = rect("npc", centres[0] - cut // 2 - npc_over, y0 - npc_over,
                                    centres[-1] + cut // 2 + npc_over, y1 + npc_over)
        # li1 bar from the first head to the last drain column
        drains = [k for k in range(1, g["fingers"] + 1, 2)]
        x_right = max(g["columns"][drains[-1]] + cut, centres[-1] + cut // 2 + li_over)
        x_left = centres[0] - cut // 2 - li_over
        elements["head_li1"] = rect("li1", x_left, y0, x_right, y1)
        for k in drains:
            x = g["columns"][k]
            column = elements[f"sd_{k}"]
            if head == "top":
                elements[f"sd_{k}"] = rect("li1", x, column.xy[0][1], x + cut, y1)
            else:
                elements[f"sd_{k}"] = rect("li1", x, y0, x + cut, column.xy[1][1])
        pins["d"] = Pin(xy=elements["head_li1"].xy, layer=["li1", "pin"], netname="d")
        return (y0 - poly_end, y1 + poly_end)

    # gate contact: poly pad, licon, npc and li1, centred on the origin

    def _contact_sizes(self):
        cut = self.rule("licon.1")
        return cut, self.rule("licon.8"), self.rule("licon.8a"), self.rule("licon.15"), self.rule("li.5")

    def _contact_bbox(self, params):
        cut, poly_over, poly_end, npc_over, li_over = self._contact_sizes()
        half = cut // 2 + npc_over
        return box(-half, -half, half, half)

    def _contact_pins(self, params):
        return self._contact_build(params)[1]

    def _contact(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        elements, pins = self._contact_build(params)
        bbox = self._contact_bbox(params)
        return self._instance(name, "gate_contact", elements, pins, bbox[1] - bbox[0],
                              transform, params)

    def _contact_build(self, params):
        cut, poly_over, poly_end, npc_over, li_over = self._contact_sizes()
        half = cut // 2
        elements = {
            "licon": rect("licon1", -half, -half, half, half),
            "poly": rect("poly", -half - poly_over, -half - poly_end, half + poly_over, half + poly_end),
            "npc": rect("npc", -half - npc_over, -half - npc_over, half + npc_over, half + npc_over),
            "li1": rect("li1", -half, -half - li_over, half, half + li_over),
        }
        pins = {"g": Pin(xy=elements["li1"].xy, layer=["li1", "pin"], netname="g"),
                "poly": Pin(xy=elements["poly"].xy, layer=["poly", "pin"], netname="g")}
        return elements, pins

    # well tap: a column of tap contacts whose li1 runs to the rail

    def _tap_bbox(self, params):
        width = self.rule("licon.1")
        return box(0, 0, width, nm(params["length"]))

    def _tap_pins(self, params):
        return self._tap_build(params)[1]

    def _tap(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        elements, pins = self._tap_build(params)
        bbox = self._tap_bbox(params)
        return self._instance(name, "tap", elements, pins, bbox[1], transform, params)

    def _tap_build(self, params):
        cut = self.rule("licon.1")
        length = nm(params["length"])
        rows = stack(0, length, cut, self.rule("licon.2"), self.rule("licon.7"), self.grid)
        if not rows:
            raise LayoutError(f"tap of {params['length']} um holds no contact")
        elements = {"tap": rect("tap", 0, 0, cut, length)}
        for j, y in enumerate(rows):
            elements[f"licon_{j}"] = rect("licon1", 0, y, cut, y + cut)
        li_over = self.rule("li.5")
        column = rect("li1", 0, rows[0] - li_over, cut, rows[-1] + cut + li_over)
        elements["li1"] = column
        return elements, {"t": Pin(xy=column.xy, layer=["li1", "pin"], netname="t")}

    # cell frame: rails, power-clock rails, wells and implants over a whole cell

    def _frame_bbox(self, params):
        return box(0, 0, params["sites"] * self.site_width, self.site_height)

    def _no_pins(self, params):
        return {}

    def _frame_instance(self, cellname, elements, params, transform):
        return self._instance(cellname, cellname, elements, {},
                              (params["sites"] * self.site_width, self.site_height), transform, params)

    def _rails(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        width = params["sites"] * self.site_width
        cut = self.rule("ct.1")
        elements = {}
        for net, rail in self.template.rails.items():
            centre = nm(rail.y)
            half = nm(rail.width) // 2
            li_half = nm(rail.li1_width) // 2
            elements[f"{net}_li1"] = rect("li1", 0, centre - li_half, width, centre + li_half)
            elements[f"{net}_met1"] = rect(rail.layer, 0, centre - half, width, centre + half)
            elements[f"{net}_pin"] = rect(rail.layer, 0, centre - half, width, centre + half, "pin")
            elements[f"{net}_label"] = Text(xy=np.array([width // 2, centre]),
                                            layer=[rail.layer, "label"], text=net)
            for k in range(params["sites"]):
                x = self.li1_x(0) + k * self.site_width
                elements[f"{net}_mcon_{k}"] = rect(
                    "mcon", x - cut // 2, centre - cut // 2, x + cut // 2, centre + cut // 2)
        return self._frame_instance("rails", elements, params, transform)

    def _power_clock(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        width = params["sites"] * self.site_width
        elements = {}
        for net, rail in self.template.power_clock.items():
            centre = nm(rail.y)
            half = nm(rail.width) // 2
            elements[f"{net}_met2"] = rect(rail.layer, 0, centre - half, width, centre + half)
            elements[f"{net}_pin"] = rect(rail.layer, 0, centre - half, width, centre + half, "pin")
            elements[f"{net}_label"] = Text(xy=np.array([width // 2, centre]),
                                            layer=[rail.layer, "label"], text=net)
        return self._frame_instance("power_clock", elements, params, transform)

    def _wells(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        """nwell, implant bands and boundary; a tap cell swaps each band under its taps."""
        width = params["sites"] * self.site_width
        height = self.site_height
        boundary = nm(self.template.wells.well_boundary)
        extension = nm(self.template.wells.nwell_extension)
        elements = {
            "boundary": rect("prBoundary", 0, 0, width, height, "boundary"),
            "nwell": rect("nwell", -extension, boundary, width + extension, height + extension),
        }
        bands = {layer: (nm(b.bottom), nm(b.top))
                 for layer, b in self.template.implants.items() if b.form == "band"}
        if not params.get("tap"):
            for layer, (y0, y1) in bands.items():
                elements[layer] = rect(layer, 0, y0, width, y1)
        else:
            # each band keeps a strip of its own implant, one minimum width tall, at the
            # well boundary and at the rail edge, so that no corner of the swapped implant
            # meets the same implant of a neighbour, beside it or across the shared rail
            keep = max(self.rule("nsdm.2"), self.rule("psdm.2"))
            swap = {"nsdm": "psdm", "psdm": "nsdm"}
            for layer, (y0, y1) in bands.items():
                elements[f"{layer}_low"] = rect(layer, 0, y0, width, y0 + keep)
                elements[f"{swap[layer]}_tap"] = rect(swap[layer], 0, y0 + keep, width, y1 - keep)
                elements[f"{layer}_high"] = rect(layer, 0, y1 - keep, width, y1)
        return self._frame_instance("wells", elements, params, transform)

