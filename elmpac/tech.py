"""Technology tables: one TOML file per kit under elmpac/kits."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = Path(__file__).parent / "kits"
NM = 1000

REQUIRED = {
    "kit": ("name", "signoff", "grid", "vdd"),
    "layers": ("nwell", "diffusion", "tap", "poly", "pimplant", "boundary", "mim"),
    "stack": ("metals", "cuts"),
    "rules": (
        "diffusion_width", "diffusion_space", "nwell_width", "nwell_space", "nwell_pdiffusion_enclosure",
        "nwell_ndiffusion_space", "nwell_ntap_enclosure", "nwell_ptap_space", "poly_width", "poly_space",
        "poly_diffusion_space", "diffusion_gate_extension", "poly_gate_extension", "contact_gate_space",
        "poly_contact_diffusion_space", "implant_enclosure", "implant_gate_enclosure", "implant_tap_enclosure",
        "implant_width", "implant_space",
    ),
    "mim": ("bottom", "top", "top_cut", "density", "edge_growth", "width", "space", "bottom_enclosure",
            "cut_enclosure"),
    "devices": ("nmos", "pmos", "mim", "mos_terminals", "mim_terminals", "min_length", "min_width",
                "mos_parameters", "mim_parameters"),
}
CUT_KEYS = ("size", "space", "above_enclosure", "above_end")
CONTACT_KEYS = ("diffusion_enclosure", "diffusion_end", "poly_enclosure", "poly_end")
METAL_KEYS = ("width", "space")


class KitError(ValueError):
    pass


def kits():
    return sorted(path.stem for path in KITS.glob("*.toml") if not path.stem.startswith("sizes_"))


@dataclass
class Rule:
    name: str
    um: float

    @property
    def nm(self):
        return round(self.um * NM)


def _rule(entry, where):
    if (not isinstance(entry, list) or len(entry) != 2 or not isinstance(entry[0], str)
            or isinstance(entry[1], bool) or not isinstance(entry[1], (int, float)) or entry[1] < 0):
        raise KitError(f"{where}: expected [\"kit rule name\", value in um], got {entry!r}")
    return Rule(entry[0], float(entry[1]))


def _layer(entry, where):
    if (not isinstance(entry, list) or len(entry) != 2
            or not all(isinstance(part, int) and not isinstance(part, bool) and part >= 0 for part in entry)):
        raise KitError(f"{where}: expected [layer, datatype], got {entry!r}")
    return tuple(entry)


class Tech:
    """A kit's layers, rules and devices, with lengths in integer nm on the kit's grid."""

    def __init__(self, table, source="table"):
        self.source = source
        for section, keys in REQUIRED.items():
            if not isinstance(table.get(section), dict):
                raise KitError(f"{source}: section [{section}] is missing")
            for key in keys:
                if key not in table[section]:
                    raise KitError(f"{source}: {section}.{key} is missing")
        self.table = table
        kit = table["kit"]
        self.name = kit["name"]
        self.signoff_kit = kit["signoff"]
        if not isinstance(kit["grid"], (int, float)) or kit["grid"] <= 0:
            raise KitError(f"{source}: kit.grid must be a positive length in um, got {kit['grid']!r}")
        self.grid = round(kit["grid"] * NM)
        self.vdd = float(kit["vdd"])

        self.layers = {name: _layer(entry, f"{source}: layers.{name}") for name, entry in table["layers"].items()}
        self.labels = {name: _layer(entry, f"{source}: labels.{name}") for name, entry in table.get("labels", {}).items()}
        self.rules = {name: _rule(entry, f"{source}: rules.{name}") for name, entry in table["rules"].items()}

        stack = table["stack"]
        self.metals, self.cuts = list(stack["metals"]), list(stack["cuts"])
        if len(self.metals) != len(self.cuts) or not self.metals:
            raise KitError(f"{source}: stack.metals and stack.cuts must be equally long and not empty")
        self.cut = {}
        for name in self.cuts:
            entry = table.get("cut", {}).get(name)
            if not isinstance(entry, dict):
                raise KitError(f"{source}: cut.{name} is missing")
            for key in CUT_KEYS:
                if key not in entry:
                    raise KitError(f"{source}: cut.{name}.{key} is missing")
            for key in CONTACT_KEYS if name == self.cuts[0] else ("below_enclosure",):
                if key not in entry:
                    raise KitError(f"{source}: cut.{name}.{key} is missing")
            self.cut[name] = {key: _rule(value, f"{source}: cut.{name}.{key}") for key, value in entry.items()}
        self.metal = {}
        for name in self.metals:
            entry = table.get("metal", {}).get(name)
            if not isinstance(entry, dict):
                raise KitError(f"{source}: metal.{name} is missing")
            for key in METAL_KEYS:
                if key not in entry:
                    raise KitError(f"{source}: metal.{name}.{key} is missing")
            self.metal[name] = {key: _rule(value, f"{source}: metal.{name}.{key}") for key, value in entry.items()}
        for name in [*self.metals, *self.cuts]:
            if name not in self.layers:
                raise KitError(f"{source}: layers.{name} is missing")

        mim = table["mim"]
        self.mim = {key: (_rule(value, f"{source}: mim.{key}") if isinstance(value, list) else value)
                    for key, value in mim.items()}
        for key in ("density", "edge_growth"):
            if isinstance(mim[key], bool) or not isinstance(mim[key], (int, float)) or mim[key] < 0:
                raise KitError(f"{source}: mim.{key} must be a number, got {mim[key]!r}")
        for key in ("bottom", "top", "top_cut"):
            if mim[key] not in self.layers:
                raise KitError(f"{source}: mim.{key} names {mim[key]!r}, which is not a layer")
        self.devices = table["devices"]

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"{self.source}: layers.{name} is missing") from None

    def label(self, metal):
        try:
            return self.labels[metal]
        except KeyError:
            raise KitError(f"{self.source}: labels.{metal} is missing") from None

    def rule(self, name, default=None):
        """A front-end rule in nm; a rule that the kit does not have gives default, where one is allowed."""
        if name in self.rules:
            return self.rules[name].nm
        if default is not None:
            return default
        raise KitError(f"{self.source}: rules.{name} is missing")

    def mim_rule(self, name, default=None):
        if isinstance(self.mim.get(name), Rule):
            return self.mim[name].nm
        if default is not None:
            return default
        raise KitError(f"{self.source}: mim.{name} is missing")

    def sheet_space(self, metal):
        """Spacing to a wide sheet of a conductor: its wide-metal rule where it has one."""
        rules = self.metal[metal]
        return rules.get("sheet_space", rules["space"]).nm

    def snap(self, um):
        """A length in um to nm on the grid, to the nearest grid step."""
        return round(um * NM / self.grid) * self.grid

    def snap_up(self, nm):
        return math.ceil(nm / self.grid - 1e-9) * self.grid

    def snap_down(self, nm):
        return math.floor(nm / self.grid + 1e-9) * self.grid

    def above(self, metal):
        """The cut that lands on the next conductor up, and that conductor."""
        index = self.metals.index(metal) + 1
        return self.cuts[index], self.metals[index]


def load(name):
    path = KITS / f"{name}.toml"
    if not path.is_file() or name.startswith("sizes_"):
        raise KitError(f"no kit called {name!r}; the kits are {', '.join(kits())}")
    return Tech(read(path), source=path.name)


def read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{Path(path).name} is not valid TOML: {error}") from None


def sizes(name):
    """The sizes table of a kit."""
    path = KITS / f"sizes_{name}.toml"
    if not path.is_file():
        raise KitError(f"no sizes table for kit {name!r} ({path.name})")
    return read(path)
