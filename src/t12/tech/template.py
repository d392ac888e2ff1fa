"""The t12 template, loaded from tech/t12.toml and checked against the kit."""

import functools
import sys
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path
from types import MappingProxyType

from t12.tech.layers import LayerError, LayerMap, read_layers
from t12.tech.rules import RuleError, Rules, kit_decks, kit_root, read_rules


class TemplateError(Exception):
    def __init__(self, message):
        super().__init__(" ".join(str(message).splitlines()))


TRACK_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
CHECKED_PITCHES = ("met3", "met4", "met5")
SUPPLY_RAILS = ("VGND", "VPWR")
POWER_CLOCK_RAILS = ("PC", "PCB")
IMPLANTS = ("nsdm", "psdm", "lvtn")
DIRECTIONS = ("horizontal", "vertical")
FORMS = ("band", "inset")
NM_TOLERANCE = 1e-6
TEMPLATE_PATH = Path(__file__).resolve().parents[3] / "tech" / "t12.toml"


def nm(length: float) -> int:
    """Length in um as whole nanometres."""
    scaled = length * 1000
    whole = round(scaled)
    if abs(scaled - whole) > NM_TOLERANCE:
        raise TemplateError(f"{length} um is not a whole number of nanometres")
    return whole


def um(nanometres: int) -> float:
    return nanometres / 1000


@dataclass(frozen=True)
class Site:
    name: str
    width: float
    height: float
    site_class: str
    symmetry: str


@dataclass(frozen=True)
class Track:
    layer: str
    direction: str
    offset: float
    pitch: float
    count: int | None = None
    rules: tuple[str, ...] = ()

    def positions(self, extent: float | None = None) -> list[float]:
        """Track centres from the offset up to, not including, extent (or count tracks)."""
        if extent is None and self.count is None:
            raise TemplateError(f"tracks.{self.layer} has no count, so an extent is needed")
        offset, pitch = nm(self.offset), nm(self.pitch)
        if extent is None:
            return [um(offset + pitch * index) for index in range(self.count)]
        limit = nm(extent)
        return [um(position) for position in range(offset, limit, pitch)]


@dataclass(frozen=True)
class Rail:
    name: str
    layer: str
    y: float
    width: float
    li1_width: float | None = None
    met1_track: int | None = None

    @property
    def extent(self) -> tuple[float, float]:
        half = nm(self.width) // 2
        return um(nm(self.y) - half), um(nm(self.y) + half)


@dataclass(frozen=True)
class Pins:
    layer: str
    via1_exit_tracks: tuple[int, ...]
    min_tracks: int


@dataclass(frozen=True)
class Wells:
    well_boundary: float
    nwell_extension: float


@dataclass(frozen=True)
class Implant:
    """A band spans [bottom, top] edge to edge; an inset layer keeps its clearances."""

    layer: str
    form: str
    bottom: float | None = None
    top: float | None = None
    side_clearance: float | None = None
    end_clearance: float | None = None


@dataclass(frozen=True)
class LibertyPoints:
    """Measurement points of the Liberty tables, in % of the swing."""

    delay_pct: float
    slew_lower_pct: float
    slew_upper_pct: float
    slew_derate: float


@dataclass(frozen=True, eq=False)
class Template:
    path: Path
    name: str
    kit: str
    kit_root: Path
    grid: float
    site: Site
    tracks: Mapping[str, Track]
    rails: Mapping[str, Rail]
    power_clock: Mapping[str, Rail]
    pins: Pins
    wells: Wells
    implants: Mapping[str, Implant]
    gate_edge_clearance: float
    liberty: LibertyPoints
    decks: tuple[Path, ...]
    layer_file: Path
    rules: Rules = field(repr=False, compare=False)
    layers: LayerMap = field(repr=False, compare=False)

    def met1_y(self) -> list[float]:
        return self.tracks["met1"].positions()

    def li1_x(self, width: float) -> list[float]:
        """li1 track x values in a cell of the given width, a whole number of sites."""
        site = nm(self.site.width)
        cell = nm(width)
        if cell <= 0 or cell % site:
            raise TemplateError(f"cell width {width} um is not a whole number of {self.site.width} um sites")
        return self.tracks["li1"].positions(width)

    def rail_extent(self, name: str) -> tuple[float, float]:
        """Bottom and top y of a supply or power-clock rail."""
        return self._rail(name).extent

    def power_clock_y(self, name: str) -> float:
        if name not in self.power_clock:
            raise TemplateError(f"no power-clock rail {name}; the template has {', '.join(self.power_clock)}")
        return self.power_clock[name].y

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        return self.layers.layer(name, purpose)

    def _rail(self, name):
        rails = {**self.rails, **self.power_clock}
        if name not in rails:
            raise TemplateError(f"no rail {name}; the template has {', '.join(rails)}")
        return rails[name]


class Reader:
    """Typed look-ups in the parsed TOML that name the key when it is missing or wrong."""

    def __init__(self, data, path):
        self.data = data
        self.path = path
        self.grid_nm = None

    def fail(self, message):
        raise TemplateError(f"{self.path}: {message}")

    def get(self, key):
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                self.fail(f"missing key {key}")
            node = node[part]
        return node

    def table(self, key):
        value = self.get(key)
        if not isinstance(value, dict):
            self.fail(f"{key} must be a table")
        return value

    def text(self, key, choices=None):
        value = self.get(key)
        if not isinstance(value, str) or not value:
            self.fail(f"{key} must be a non-empty string")
        if choices and value not in choices:
            self.fail(f"{key} = {value!r} is not one of {', '.join(choices)}")
        return value

    def texts(self, key):
        value = self.get(key)
        if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
            self.fail(f"{key} must be a non-empty list of strings")
        return tuple(value)

    def integer(self, key, low=None, high=None):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(f"{key} must be an integer")
        if low is not None and value < low:
            self.fail(f"{key} = {value} is below {low}")
        if high is not None and value > high:
            self.fail(f"{key} = {value} is above {high}")
        return value

    def integers(self, key, low, high):
        value = self.get(key)
        if not isinstance(value, list) or not value:
            self.fail(f"{key} must be a non-empty list of integers")
        for item in value:
            if isinstance(item, bool) or not isinstance(item, int) or not low <= item <= high:
                self.fail(f"{key} holds {item!r}, not an integer from {low} to {high}")
        return tuple(value)

    def number(self, key):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            self.fail(f"{key} must be a positive number")
        return float(value)

    def percent(self, key):
        value = self.number(key)
        if value >= 100:
            self.fail(f"{key} = {value} is not a percentage below 100")
        return value

    def length(self, key, positive=False, value=None):
        """A length on the manufacturing grid."""
        if value is None:
            value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{key} must be a length in um")
        if positive and value <= 0:
            self.fail(f"{key} = {value} um must be positive")
        if value < 0:
            self.fail(f"{key} = {value} um must not be negative")
        scaled = value * 1000
        if abs(scaled - round(scaled)) > NM_TOLERANCE or round(scaled) % self.grid_nm:
            self.fail(f"{key} = {value} um is off the {um(self.grid_nm)} um manufacturing grid")
        return float(value)


def _grid(reader):
    grid = reader.get("manufacturing_grid")
    if isinstance(grid, bool) or not isinstance(grid, (int, float)) or grid <= 0:
        reader.fail("manufacturing_grid must be a positive length in um")
    scaled = grid * 1000
    if abs(scaled - round(scaled)) > NM_TOLERANCE:
        reader.fail(f"manufacturing_grid = {grid} um is not a whole number of nanometres")
    return round(scaled)


def _site(reader):
    return Site(
        name=reader.text("site.name"),
        width=reader.length("site.width", positive=True),
        height=reader.length("site.height", positive=True),
        site_class=reader.text("site.class"),
        symmetry=reader.text("site.symmetry"),
    )


def _tracks(reader, site):
    tracks = {}
    extra = sorted(set(reader.table("tracks")) - set(TRACK_LAYERS))
    for layer in [*TRACK_LAYERS, *extra]:
        key = f"tracks.{layer}"
        section = reader.table(key)
        count = reader.integer(f"{key}.count", low=1) if layer == "met1" or "count" in section else None
        required = layer in CHECKED_PITCHES
        rules = reader.texts(f"{key}.rules") if required or "rules" in section else ()
        tracks[layer] = Track(
            layer=layer,
            direction=reader.text(f"{key}.direction", DIRECTIONS),
            offset=reader.length(f"{key}.offset"),
            pitch=reader.length(f"{key}.pitch", positive=True),
            count=count,
            rules=rules,
        )

    met1 = tracks["met1"]
    last = nm(met1.offset) + nm(met1.pitch) * (met1.count - 1)
    if last >= nm(site.height):
        reader.fail(f"met1 track {met1.count - 1} at y = {um(last)} um is not inside the {site.height} um site")
    return tracks


def _centred_width(reader, key):
    """A width centred on a grid line, so both edges stay on the grid."""
    width = reader.length(key, positive=True)
    if nm(width) % (2 * reader.grid_nm):
        reader.fail(f"{key} = {width} um puts the edges of a centred shape off the grid")
    return width


def _rails(reader):
    rails = {}
    for name in SUPPLY_RAILS:
        key = f"rails.{name}"
        reader.table(key)
        rails[name] = Rail(
            name=name,
            layer=reader.text(f"{key}.layer"),
            y=reader.length(f"{key}.y"),
            width=_centred_width(reader, f"{key}.width"),
            li1_width=_centred_width(reader, f"{key}.li1_width"),
        )
    return rails


def _power_clock(reader, met1):
    rails = {}
    for name in POWER_CLOCK_RAILS:
        key = f"power_clock.{name}"
        reader.table(key)
        track = reader.integer(f"{key}.met1_track", low=0, high=met1.count - 1)
        rails[name] = Rail(
            name=name,
            layer=reader.text(f"{key}.layer"),
            y=um(nm(met1.offset) + nm(met1.pitch) * track),
            width=_centred_width(reader, f"{key}.width"),
            met1_track=track,
        )
    return rails


def _band_edge(reader, key, site, wells):
    value = reader.get(key)
    if value == "well":
        return wells.well_boundary
    if value == "top":
        return site.height
    if isinstance(value, str):
        reader.fail(f"{key} = {value!r} is neither a length nor 'well' or 'top'")
    return reader.length(key)


def _implants(reader, site, wells):
    implants = {}
    extra = sorted(set(reader.table("implants")) - set(IMPLANTS))
    for layer in [*IMPLANTS, *extra]:
        key = f"implants.{layer}"
        reader.table(key)
        form = reader.text(f"{key}.form", FORMS)
        if form == "band":
            bottom = _band_edge(reader, f"{key}.bottom", site, wells)
            top = _band_edge(reader, f"{key}.top", site, wells)
            if not 0 <= nm(bottom) < nm(top) <= nm(site.height):
                reader.fail(f"{key} band from {bottom} to {top} um is not inside the {site.height} um site")
            implants[layer] = Implant(layer, form, bottom=bottom, top=top)
        else:
            implants[layer] = Implant(
                layer,
                form,
                side_clearance=reader.length(f"{key}.side_clearance"),
                end_clearance=reader.length(f"{key}.end_clearance"),
            )
    return implants


def _check_pitches(reader, tracks, rules):
    for layer, track in tracks.items():
        if not track.rules:
            continue
        total = 0
        for name in track.rules:
            rule = rules.rule(name)
            if rule.unit != "um":
                reader.fail(f"tracks.{layer}.rules names {name}, whose value is in {rule.unit or 'no unit'}, not um")
            total += nm(rule.value)
        if nm(track.pitch) < total:
            reader.fail(
                f"{layer} pitch {track.pitch} um is below {' + '.join(track.rules)} = {um(total)} um"
            )


def _check_layers(layers, tracks, rails, pins, implants):
    names = {*tracks, *(rail.layer for rail in rails), pins.layer, *implants, "nwell"}
    for name in sorted(names):
        layers.layer(name)


def read_toml(path, what="template"):
    """A TOML file as a Reader, with its manufacturing grid read first."""
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise TemplateError(f"cannot read {what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    reader = Reader(data, path)
    reader.grid_nm = _grid(reader)
    return reader


def load_template(path=None, pdk_root=None) -> Template:
    """Load and check a template; path defaults to the checkout's tech/t12.toml."""
    path = TEMPLATE_PATH if path is None else Path(path)
    reader = read_toml(path)
    data = reader.data
    name = reader.text("name")
    kit = reader.text("kit")
    deck_names = reader.texts("decks.klayout")
    magic_name = reader.text("decks.magic")
    layer_name = reader.text("decks.layers")

    site = _site(reader)
    tracks = _tracks(reader, site)
    rails = _rails(reader)
    power_clock = _power_clock(reader, tracks["met1"])
    pins = Pins(
        layer=reader.text("pins.layer"),
        via1_exit_tracks=reader.integers("pins.via1_exit_tracks", 0, tracks["met1"].count - 1),
        min_tracks=reader.integer("pins.min_tracks", low=1),
    )
    wells = Wells(
        well_boundary=reader.length("wells.well_boundary_um", positive=True),
        nwell_extension=reader.length("wells.nwell_extension"),
    )
    if nm(wells.well_boundary) >= nm(site.height):
        reader.fail(f"wells.well_boundary_um = {wells.well_boundary} um is not inside the {site.height} um site")
    implants = _implants(reader, site, wells)
    gate_edge_clearance = reader.length("gates.edge_clearance")
    liberty = LibertyPoints(*(reader.percent(f"liberty.{key}") for key in (
        "delay_pct", "slew_lower_pct", "slew_upper_pct")), reader.number("liberty.slew_derate"))
    if not liberty.slew_lower_pct < liberty.delay_pct < liberty.slew_upper_pct:
        reader.fail("liberty: slew_lower_pct < delay_pct < slew_upper_pct does not hold")

    # kit, decks and layers last, so a wrong template reads as such before a wrong kit
    try:
        root = kit_root(kit, pdk_root)
        names = {"klayout": list(deck_names), "magic": magic_name}
        decks = tuple(kit_decks({"kit": kit, "decks": names}, pdk_root))
        rules = read_rules(decks)
        layer_file = root / "libs.tech" / layer_name
        layers = read_layers(layer_file)
        _check_pitches(reader, tracks, rules)
        _check_layers(layers, tracks, [*rails.values(), *power_clock.values()], pins, implants)
    except (RuleError, LayerError) as error:
        raise TemplateError(error) from None

    return Template(
        path=path,
        name=name,
        kit=kit,
        kit_root=root,
        grid=um(reader.grid_nm),
        site=site,
        tracks=MappingProxyType(tracks),
        rails=MappingProxyType(rails),
        power_clock=MappingProxyType(power_clock),
        pins=pins,
        wells=wells,
        implants=MappingProxyType(implants),
        gate_edge_clearance=gate_edge_clearance,
        liberty=liberty,
        decks=decks,
        layer_file=layer_file,
        rules=rules,
        layers=layers,
    )


def main_guard(function):
    """Run a generator's main so that a template, rule or layer error ends it with one line and status 2."""

    @functools.wraps(function)
    def guarded(*args, **kwargs):
        try:
            return function(*args, **kwargs)
        except (TemplateError, RuleError, LayerError) as error:
            print(f"t12: {' '.join(str(error).splitlines())}", file=sys.stderr)
            raise SystemExit(2) from None

    return guarded

