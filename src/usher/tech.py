"""A library's tech file: kit, grid, site, tracks and where usher finds the cells."""

from dataclasses import dataclass
from pathlib import Path

from t12.tech.layers import LayerError, LayerMap, read_layers
from t12.tech.rules import RuleError, Rules, kit_decks, kit_root, read_rules
from t12.tech.template import TemplateError, nm, read_toml

from usher.report import UsherError

LAYOUTS = ("folders", "merged")
LEF_SIZE = "lef"
DEFAULT_TECH = Path(__file__).resolve().parents[2] / "tech" / "t12.toml"


@dataclass(frozen=True)
class Tracks:
    offset: int
    pitch: int

    def positions(self, low: int, high: int) -> list[int]:
        """Track centres from low to high inclusive, in nm."""
        first = self.offset + max(0, -(-(low - self.offset) // self.pitch)) * self.pitch
        return list(range(first, high + 1, self.pitch))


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
    pin_layer: str
    pin_width_rule: str
    pin_width: int
    layout: str
    gds: str
    lef: tuple[str, ...]
    build_record: str | None
    boundary: tuple[object, ...]
    supplies: tuple[str, ...]
    inside_nwell: tuple[str, ...]
    outside_nwell: tuple[str, ...]
    metals: tuple[str, ...]
    connect: tuple[tuple[str, str], ...]
    cut_by: dict
    layers: LayerMap
    rules: Rules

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
        fields = dict(
            name=reader.text("name"),
            kit=reader.text("kit"),
            grid=reader.grid_nm,
            site_width=nm(reader.length("site.width", True)),
            site_height=nm(reader.length("site.height", True)),
            li1_tracks=_tracks(reader, "li1"),
            pin_layer=reader.text("pins.layer"),
            pin_width_rule=reader.text("usher.pin_width_rule"),
            layout=layout,
            gds=reader.text("usher.gds"),
            lef=reader.texts("usher.lef"),
            build_record=record,
            boundary=_boundary_sources(reader),
            supplies=reader.texts("usher.supplies"),
            inside_nwell=reader.texts("usher.inside_nwell"),
            outside_nwell=reader.texts("usher.outside_nwell"),
            metals=reader.texts("usher.metals"),
            connect=_pairs(reader, "usher.connect"),
            cut_by=dict(cut_by),
        )
        layer_name = reader.text("decks.layers")
    except TemplateError as error:
        raise UsherError(error) from None

    # kit last, so that a wrong tech file reads as such before a missing kit
    try:
        root = kit_root(fields["kit"], pdk_root)
        layers = read_layers(root / "libs.tech" / layer_name)
        rules = read_rules(kit_decks({"kit": fields["kit"], "decks": {"klayout": data["decks"]["klayout"]}},
                                     pdk_root))
        pin_width = nm(rules.value(fields["pin_width_rule"]))
    except (RuleError, LayerError, KeyError) as error:
        raise UsherError(f"tech file {path}: {error}") from None

    tech = Tech(path=path, kit_root=root, pin_width=pin_width, layers=layers, rules=rules, **fields)
    names = {fields["pin_layer"], *fields["metals"], "nwell", *(name for pair in fields["connect"] for name in pair),
             *fields["cut_by"], *fields["cut_by"].values()}
    for name in sorted(names):
        tech.layer(name)
    return tech
