"""A library's tech file: kit, grid, site, tracks, the recorded forms and where usher finds the cells."""

from dataclasses import dataclass, replace
from pathlib import Path

from t12.tech.layers import LayerError, LayerMap, read_layers
from t12.tech.rules import RuleError, Rules, kit_decks, kit_root, read_rules
from t12.tech.template import TemplateError, nm, read_toml, um

from usher.report import UsherError

LAYOUTS = ("folders", "merged")
FORMS = ("band", "inset")
LEF_SIZE = "lef"
LEF_DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")
DEFAULT_TECH = Path(__file__).resolve().parents[2] / "tech" / "t12.toml"


@dataclass(frozen=True)
class Tracks:
    offset: int
    pitch: int

    def positions(self, low: int, high: int) -> list[int]:
        """Track centres from low to high inclusive, in nm."""
        first = self.offset + max(0, -(-(low - self.offset) // self.pitch)) * self.pitch
        return list(range(first, high + 1, self.pitch))


@dataclass(frozen=True)
class Wells:
    """nwell from the well boundary to the top edge, extension past the top and both side edges.

    reach is the largest value of the reach_rules, the distance from an edge within which the form is held.
    """

    boundary: int
    extension: int
    reach_rules: tuple[str, ...] = ()
    reach: int = 0


@dataclass(frozen=True)
class Implant:
    """A band spans [bottom, top] from side edge to side edge, and end_extension past a top or
    bottom edge that it reaches; an inset layer keeps its clearances from every edge."""

    layer: str
    form: str
    bottom: int = 0
    top: int = 0
    end_extension: int = 0
    side_clearance: int = 0
    end_clearance: int = 0
    reach_rules: tuple[str, ...] = ()
    reach: int = 0


@dataclass(frozen=True)
class Rail:
    name: str
    layer: str
    y: int
    width: int
    track: int | None = None


SWAPPED_TAP_BANDS = "swapped"


@dataclass(frozen=True)
class Taps:
    """The tap cell, its pitch in a row, and the implant form of tap cells.

    implants is "swapped" (nsdm and psdm swap under the taps but for a strip at each band end),
    {layer: ((bottom, top), ...)} with bands in the bottom row's frame, or None where the tech file
    records no form. row_shift is how far the taps of alternate rows are shifted, None where not
    recorded.
    """

    cell: str
    pitch: int
    implants: object = None
    row_shift: int | None = None


@dataclass(frozen=True, eq=False)
class Tech:
    path: Path
    name: str
    kit: str
    kit_root: Path
    grid: int
    site_width: int
    site_height: int
    li1_tracks: Tracks
    pin_layer: str | None
    pin_width_rule: str | None
    pin_width: int | None
    layout: str
    gds: str
    lef: tuple[str, ...]
    build_record: str | None
    boundary: tuple[object, ...]
    power: tuple[str, ...]
    ground: tuple[str, ...]
    inside_nwell: tuple[str, ...]
    outside_nwell: tuple[str, ...]
    metals: tuple[str, ...]
    connect: tuple[tuple[str, str], ...]
    cut_by: dict
    layers: LayerMap
    rules: Rules
    magic: Path | None = None
    wells: Wells | None = None
    implants: dict | None = None
    gate_clearance: int | None = None
    diode_threshold: str | None = None
    rails: dict | None = None
    power_clocks: dict | None = None
    taps: Taps | None = None
    rows: tuple[int, ...] | None = None
    liberty: str | None = None
    supply_direction: str | None = None

    @property
    def supplies(self) -> tuple[str, ...]:
        return self.power + self.ground

    def use(self, pin):
        """The LEF USE that the tech file records for a pin: POWER, GROUND, or SIGNAL for any other pin."""
        return "POWER" if pin in self.power else "GROUND" if pin in self.ground else "SIGNAL"

    def need(self, section, check):
        """A section that a check cannot run without."""
        value = getattr(self, section)
        if value is None:
            raise UsherError(f"usher {check}: tech file {self.path} records no [{section}]")
        return value

    def layer(self, name, purpose="drawing"):
        try:
            return self.layers.layer(name, purpose)
        except LayerError as error:
            raise UsherError(error) from None


def _boundary_sources(reader):
    sources = []
    for entry in reader.texts("usher.boundary"):
        if entry == LEF_SIZE:
            sources.append(LEF_SIZE)
            continue
        layer, slash, datatype = entry.partition("/")
        if not slash or not layer.isdigit() or not datatype.isdigit():
            reader.fail(f"usher.boundary holds {entry!r}, neither 'layer/datatype' nor 'lef'")
        sources.append((int(layer), int(datatype)))
    return tuple(sources)


def _pairs(reader, key):
    value = reader.get(key)
    if not isinstance(value, list) or not value or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(name, str) for name in pair)
            for pair in value):
        reader.fail(f"{key} must be a list of [layer, layer] pairs")
    return tuple(tuple(pair) for pair in value)


def _tracks(reader, layer):
    return Tracks(nm(reader.length(f"tracks.{layer}.offset")), nm(reader.length(f"tracks.{layer}.pitch", True)))


def _band_edge(reader, key, site_height, boundary):
    value = reader.get(key)
    if value == "well":
        if boundary is None:
            reader.fail(f"{key} = 'well' but the tech file records no [wells]")
        return boundary
    if value == "top":
        return site_height
    if isinstance(value, str):
        reader.fail(f"{key} = {value!r} is neither a length nor 'well' or 'top'")
    return nm(reader.length(key))


def _optional_length(reader, key, section):
    return nm(reader.length(key)) if key.rsplit(".", 1)[1] in section else 0


def _recorded_forms(reader, site_height):
    """The optional sections of wells, implants, gates, rails, power clocks and taps."""
    data = reader.data
    forms = {}
    boundary = None
    if "wells" in data:
        boundary = nm(reader.length("wells.well_boundary_um", True))
        if boundary >= site_height:
            reader.fail(f"wells.well_boundary_um = {um(boundary)} um is not inside the site")
        forms["wells"] = Wells(boundary, nm(reader.length("wells.nwell_extension")), reader.texts("wells.reach"))

    if "implants" in data:
        implants = {}
        for layer in reader.table("implants"):
            key = f"implants.{layer}"
            section = reader.table(key)
            form = reader.text(f"{key}.form", FORMS)
            if form == "band":
                bottom = _band_edge(reader, f"{key}.bottom", site_height, boundary)
                top = _band_edge(reader, f"{key}.top", site_height, boundary)
                if not 0 <= bottom < top <= site_height:
                    reader.fail(f"{key} band from {um(bottom)} to {um(top)} um is not inside the site")
                implants[layer] = Implant(layer, form, bottom=bottom, top=top,
                                          end_extension=_optional_length(reader, f"{key}.end_extension", section),
                                          reach_rules=reader.texts(f"{key}.reach"))
            else:
                implants[layer] = Implant(layer, form,
                                          side_clearance=nm(reader.length(f"{key}.side_clearance")),
                                          end_clearance=nm(reader.length(f"{key}.end_clearance")))
        forms["implants"] = implants

    if "gates" in data:
        forms["gate_clearance"] = nm(reader.length("gates.edge_clearance"))
        if "diode_threshold" in reader.table("gates"):
            forms["diode_threshold"] = reader.text("gates.diode_threshold")

    if "rails" in data:
        rails = {}
        for name in reader.table("rails"):
            key = f"rails.{name}"
            reader.table(key)
            rails[name] = Rail(name, reader.text(f"{key}.layer"), nm(reader.length(f"{key}.y")),
                               nm(reader.length(f"{key}.width", True)))
        forms["rails"] = rails

    clocks = {}
    for name in reader.table("power_clock") if "power_clock" in data else ():
        key = f"power_clock.{name}"
        reader.table(key)
        track = reader.integer(f"{key}.met1_track", low=0)
        y = nm(reader.length("tracks.met1.offset")) + nm(reader.length("tracks.met1.pitch", True)) * track
        if y >= site_height:
            reader.fail(f"{key}.met1_track = {track} lies outside the site")
        clocks[name] = Rail(name, reader.text(f"{key}.layer"), y, nm(reader.length(f"{key}.width", True)), track)
    forms["power_clocks"] = clocks

    if "taps" in data:
        pitch = nm(reader.length("taps.pitch", True))
        shift = None
        if "row_shift" in reader.table("taps"):
            shift = nm(reader.length("taps.row_shift"))
            if shift >= pitch:
                reader.fail(f"taps.row_shift = {um(shift)} um is not less than the pitch")
        forms["taps"] = Taps(reader.text("taps.cell"), pitch, _tap_implants(reader, site_height), shift)
    return forms


def _tap_implants(reader, site_height):
    """taps.implants: "swapped", or bands of each layer as [[bottom, top], ...] in um from the row's bottom edge."""
    if "implants" not in reader.table("taps"):
        return None
    value = reader.get("taps.implants")
    if value == SWAPPED_TAP_BANDS:
        return SWAPPED_TAP_BANDS
    if not isinstance(value, dict) or not value:
        reader.fail(f"taps.implants must be '{SWAPPED_TAP_BANDS}' or a table of layers with their bands")
    implants = {}
    for layer in value:
        key = f"taps.implants.{layer}"
        bands = reader.get(f"{key}.bands") if isinstance(value[layer], dict) else None
        if (not isinstance(value[layer], dict) or set(value[layer]) != {"bands"} or not isinstance(bands, list)
                or not bands or not all(isinstance(band, list) and len(band) == 2 and all(
                    isinstance(end, (int, float)) and not isinstance(end, bool) for end in band) for band in bands)):
            reader.fail(f"{key} must hold only bands = [[bottom, top], ...] in um")
        edges = []
        for bottom, top in bands:
            low, high = (nm(reader.length(f"{key}.bands", value=abs(end))) * (-1 if end < 0 else 1)
                         for end in (bottom, top))
            if not low < high or high <= 0 or low >= site_height:
                reader.fail(f"{key} band from {bottom} to {top} um does not run upwards across the site")
            edges.append((low, high))
        implants[layer] = tuple(sorted(edges))
    return implants


def _reach(rules, key, names):
    """The largest value in nm of the named rules, each a length."""
    values = []
    for name in names:
        try:
            rule = rules.rule(name)
            if rule.unit != "um":
                raise RuleError(f"rule {name} gives {rule.text}, not a length in um")
            values.append(nm(rule.value))
        except (RuleError, TemplateError) as error:
            raise RuleError(f"{key}: {error}") from None
    return max(values)


def _reaches(fields, rules):
    """The recorded forms of wells and bands with the reach of their rules filled in."""
    reached = {}
    wells = fields.get("wells")
    if wells is not None:
        reached["wells"] = replace(wells, reach=_reach(rules, "wells.reach", wells.reach_rules))
    implants = fields.get("implants")
    if implants is not None:
        reached["implants"] = {
            name: replace(implant, reach=_reach(rules, f"implants.{name}.reach", implant.reach_rules))
            if implant.form == "band" else implant
            for name, implant in implants.items()}
    return reached


def _liberty(reader):
    """usher.liberty and usher.supply_direction, which are recorded together or not at all."""
    keys = [key for key in ("liberty", "supply_direction") if key in reader.table("usher")]
    if not keys:
        return {}
    if len(keys) == 1:
        other = "supply_direction" if keys == ["liberty"] else "liberty"
        reader.fail(f"usher.{keys[0]} is set without usher.{other}; lefdiff judges pin directions with both")
    return {"liberty": reader.text("usher.liberty"),
            "supply_direction": reader.text("usher.supply_direction", LEF_DIRECTIONS)}


def load_tech(path=None, pdk_root=None) -> Tech:
    path = DEFAULT_TECH if path is None else Path(path)
    try:
        reader = read_toml(path, "tech file")
        data = reader.data
        layout = reader.text("usher.layout", LAYOUTS)
        cut_by = reader.get("usher.cut_by") if "cut_by" in reader.table("usher") else {}
        if not isinstance(cut_by, dict) or not all(isinstance(value, str) for value in cut_by.values()):
            reader.fail("usher.cut_by must map a layer to the layer that cuts it")
        record = reader.text("usher.build_record") if "build_record" in reader.table("usher") else None
        pin_layer, pin_width_rule = None, None
        if "pins" in data:
            pin_layer = reader.text("pins.layer")
            pin_width_rule = reader.text("usher.pin_width_rule")
        elif "pin_width_rule" in reader.table("usher"):
            reader.fail("usher.pin_width_rule is set, but the tech file records no [pins] for it to apply to")
        fields = dict(
            name=reader.text("name"),
            kit=reader.text("kit"),
            grid=reader.grid_nm,
            site_width=nm(reader.length("site.width", True)),
            site_height=nm(reader.length("site.height", True)),
            li1_tracks=_tracks(reader, "li1"),
            pin_layer=pin_layer,
            pin_width_rule=pin_width_rule,
            layout=layout,
            gds=reader.text("usher.gds"),
            lef=reader.texts("usher.lef"),
            build_record=record,
            boundary=_boundary_sources(reader),
            power=reader.texts("usher.power"),
            ground=reader.texts("usher.ground"),
            inside_nwell=reader.texts("usher.inside_nwell"),
            outside_nwell=reader.texts("usher.outside_nwell"),
            metals=reader.texts("usher.metals"),
            connect=_pairs(reader, "usher.connect"),
            cut_by=dict(cut_by),
        )
        layer_name = reader.text("decks.layers")
        magic_name = reader.text("decks.magic") if "magic" in reader.table("decks") else None
        fields.update(_recorded_forms(reader, fields["site_height"]))
        both = sorted(set(fields["power"]) & set(fields["ground"]))
        if both:
            reader.fail(f"usher.power and usher.ground both name {', '.join(both)}")
        for name in fields["power_clocks"]:
            if name not in fields["power"] + fields["ground"]:
                reader.fail(f"power clock {name} is in neither usher.power nor usher.ground")
        if "rows" in reader.table("usher"):
            fields["rows"] = reader.integers("usher.rows", 1, 100)
        fields.update(_liberty(reader))
    except TemplateError as error:
        raise UsherError(error) from None

    # kit last, so that a wrong tech file reads as such before a missing kit
    try:
        root = kit_root(fields["kit"], pdk_root)
        layers = read_layers(root / "libs.tech" / layer_name)
        rules = read_rules(kit_decks({"kit": fields["kit"], "decks": {"klayout": data["decks"]["klayout"]}},
                                     pdk_root))
        pin_width = None if pin_width_rule is None else nm(rules.value(pin_width_rule))
        fields.update(_reaches(fields, rules))
    except (RuleError, LayerError, KeyError) as error:
        raise UsherError(f"tech file {path}: {error}") from None
    magic = None if magic_name is None else root / "libs.tech" / magic_name

    tech = Tech(path=path, kit_root=root, pin_width=pin_width, layers=layers, rules=rules, magic=magic,
                **fields)
    rails = [*(fields.get("rails") or {}).values(), *fields["power_clocks"].values()]
    tap_bands = fields["taps"].implants if fields.get("taps") is not None else None
    names = {*fields["metals"], "nwell", *(fields.get("implants") or {}),
             *(tap_bands if isinstance(tap_bands, dict) else {}), *([pin_layer] if pin_layer else []),
             *(rail.layer for rail in rails), *(name for pair in fields["connect"] for name in pair),
             *fields["cut_by"], *fields["cut_by"].values()}
    if tech.diode_threshold is not None:
        names.add(tech.diode_threshold)
    for name in sorted(names):
        try:
            tech.layers.layer(name, "drawing")
        except LayerError as error:
            raise UsherError(f"tech file {path} names layer {name}, which the kit's layer table does not hold: "
                             f"{error}") from None
    return tech
