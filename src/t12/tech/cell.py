"""What every t12 cell generator shares: the frame, placement, wiring, pins and GDS output."""

import json
import sys
from pathlib import Path

import numpy as np
from laygo2.object.physical import Pin, Text

from t12.tech.export import write_gds
from t12.tech.laygo import LayoutError, Technology, box, rect
from t12.tech.template import TemplateError, load_template

ROOT = Path(__file__).resolve().parents[3]
TECH_FILE = ROOT / "tech" / "t12.toml"


class CellLayout:
    def __init__(self, tech, name, sites, tap=False):
        self.tech = tech
        self.name = name
        self.width = sites * tech.site_width
        self.design = tech.design(name, sites)
        self.fallback = []
        for template in ("wells", "rails", "power_clock"):
            frame = tech.generate(template, template, sites=sites, tap=tap)
            self.design.place(frame, tech.placement, [0, 0])

    def place(self, template, name, xy, **params):
        instance = self.tech.generate(template, name, **params)
        instance.xy = np.array(xy, dtype=int)
        self.design.append(instance)
        return instance

    def box(self, instance, pin):
        """A pin of a placed instance as (x0, y0, x1, y1) in cell coordinates."""
        (x0, y0), (x1, y1) = instance.pins[pin].xy
        return (x0, y0, x1, y1)

    def rect(self, layer, x0, y0, x1, y1):
        shape = rect(layer, x0, y0, x1, y1)
        self.design.append(shape)
        return shape

    def pin(self, net, layer, boxes, label_at=None):
        """Drawing and pin shapes of a signal pin, labelled once."""
        for x0, y0, x1, y1 in boxes:
            self.rect(layer, x0, y0, x1, y1)
            self.design.append(Pin(xy=box(x0, y0, x1, y1), layer=[layer, "pin"], netname=net))
        if label_at is None:
            x0, y0, x1, y1 = boxes[0]
            label_at = ((x0 + x1) // 2, (y0 + y1) // 2)
        self.design.append(Text(xy=np.array(label_at), layer=[layer, "label"], text=net))

    def well_label(self, net, layer, corners, label_layer):
        """A body pin: a small pin shape on the well layer and its label."""
        x0, y0, x1, y1 = corners
        self.design.append(Pin(xy=box(x0, y0, x1, y1), layer=[layer, "pin"], netname=net))
        self.design.append(Text(xy=np.array(((x0 + x1) // 2, (y0 + y1) // 2)),
                                layer=label_layer, text=net))

    def body_pins(self, x):
        """VPB and VNB pins, each one li1 width square centred on x under its rail's li1."""
        half = self.tech.rule("li.1") // 2
        vgnd_top = self.tech.rail_li1("VGND")[1]
        vpwr_bottom = self.tech.rail_li1("VPWR")[0]
        self.well_label("VPB", "nwell", (x - half, vpwr_bottom, x + half, vpwr_bottom + 2 * half),
                        ["nwell", "label"])
        self.well_label("VNB", "pwell", (x - half, vgnd_top - 2 * half, x + half, vgnd_top),
                        ["pwell", "label"])

    def write(self, path):
        write_gds(self.design, self.tech.template.layers, path, self.fallback)
        return path


def run(generate, argv=None):
    """Command line of a cell generator: CELL.py [--tech FILE] [--out GDS]."""
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--tech", default=str(TECH_FILE))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        tech = Technology(load_template(args.tech))
        layout = generate(tech)
        out = Path(args.out) if args.out else Path(sys.argv[0]).resolve().with_suffix(".gds")
        layout.write(out)

        # usher all reads this record to name the cells that needed gdstk
        record = {"cell": layout.name, "generator": Path(sys.argv[0]).name,
                  "gdstk_fallback_shapes": len(layout.fallback)}
        out.with_suffix(".build.json").write_text(json.dumps(record, indent=1) + "\n")
    except (TemplateError, LayoutError) as error:
        print(f"t12: {error}", file=sys.stderr)
        return 2
    state = "gdstk fallback: " + (f"{len(layout.fallback)} shapes" if layout.fallback else "none")
    print(f"{layout.name}: {out} ({state})")
    return 0
