"""Technology tables (one TOML file per kit under elmpac/kits) and the sizes table beside each."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = Path(__file__).parent / "kits"
NM = 1000

# A kit that lacks a rule or layer that the drawing asks for says so with this value, so that a key left out
# of a table is always an error and never a silent default.
ABSENT = "none"

REQUIRED = {
    "kit": ("name", "signoff", "grid", "vdd"),
    "layers": ("nwell", "diffusion", "tap", "poly", "nimplant", "pimplant", "poly_contact_marker", "boundary",
               "mim"),
    "stack": ("metals", "cuts"),
    "rules": (
        "diffusion_width", "diffusion_space", "nwell_width", "nwell_space", "nwell_pdiffusion_enclosure",
        "nwell_ndiffusion_space", "nwell_ntap_enclosure", "nwell_ptap_space", "poly_width", "poly_space",
        "poly_diffusion_space", "diffusion_gate_extension", "poly_gate_extension", "contact_gate_space",
        "poly_contact_diffusion_space", "poly_contact_pimplant_space", "poly_contact_marker_enclosure",
        "poly_contact_marker_space",
        "implant_enclosure", "implant_gate_enclosure", "implant_tap_enclosure", "implant_width", "implant_space",
        *("deep_nwell_width", "deep_nwell_space", "nwell_deep_nwell_enclosure", "deep_nwell_hole_enclosure"),
    ),
    "mim": ("bottom", "top", "top_cut", "density", "edge_growth", "width", "space", "bottom_enclosure",
            "cut_enclosure", "cut_space", "bottom_plate_space"),
    "devices": ("nmos", "pmos", "mim", "mos_terminals", "mim_terminals", "min_length", "min_width",
                "mos_parameters", "mos_junction_parameters", "mim_parameters"),
    "xschem": ("library", "pdk", "nmos", "pmos", "mim", "nmos_attributes", "pmos_attributes", "mim_attributes"),
}
MAY_BE_ABSENT = {"layers.nimplant", "layers.poly_contact_marker", "rules.poly_contact_pimplant_space",
                 "rules.poly_contact_marker_enclosure", "rules.poly_contact_marker_space", "mim.cut_space",
                 "mim.bottom_plate_space", "layers.deep_nwell", "rules.deep_nwell_width", "rules.deep_nwell_space",
                 "rules.nwell_deep_nwell_enclosure", "rules.deep_nwell_hole_enclosure"}
CUT_KEYS = ("size", "space", "above_enclosure", "above_end")
CONTACT_KEYS = ("diffusion_enclosure", "diffusion_end", "tap_end", "poly_enclosure", "poly_end")
VIA_KEYS = ("below_enclosure", "below_end")
METAL_KEYS = ("width", "space", "area")
MIM_VALUES = ("bottom", "top", "top_cut", "density", "edge_growth")

# Devices and values of each sizes table section; device entries are {w, l, fingers} in um
SIZES = {
    "pipeline_cell": {"devices": ("write_n", "write_p", "read_n", "read_p"), "values": ("mim_ff", "mim_width"),
                      "optional": ("dummy_n", "dummy_p", "isolated_pwell", "nwell_below_vdd", "pwell_above_vss")},
    "primitives": {"devices": ("device", "row"), "values": ()},
}
# rules that an isolated p-well is drawn by
DEEP_NWELL_RULES = ("deep_nwell_width", "deep_nwell_space", "nwell_deep_nwell_enclosure", "deep_nwell_hole_enclosure")
# optional entries of a sizes section that are devices {w, l, fingers}
OPTIONAL_DEVICES = ("dummy_n", "dummy_p")
# The signal range runs from 0.3 V to VDD - 0.3 V, so a well biased further in than this would forward bias a
# junction of the switch at the edge of the range.
SIGNAL_EDGE = 0.3


class KitError(ValueError):
    pass


# tables that sit beside the kit tables without being kits
TABLES = ("sizes_", "devices_")


def kits():
    return sorted(path.stem for path in KITS.glob("*.toml") if not path.stem.startswith(TABLES))


@dataclass
class Rule:
    name: str
    um: float

    @property
    def nm(self):
        return round(self.um * NM)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _rule(entry, where, absent_allowed=False):
    if absent_allowed and entry == ABSENT:
        return None
    if not isinstance(entry, list) or len(entry) != 2 or not isinstance(entry[0], str) or not _number(entry[1]) \
            or entry[1] < 0:
        allowed = f" or \"{ABSENT}\"" if absent_allowed else ""
        raise KitError(f"{where}: expected [\"kit rule name\", value in um]{allowed}, got {entry!r}")
    return Rule(entry[0], float(entry[1]))


def _layer(entry, where):
    if (not isinstance(entry, list) or len(entry) != 2
            or not all(isinstance(part, int) and not isinstance(part, bool) and part >= 0 for part in entry)):
        raise KitError(f"{where}: expected [layer, datatype], got {entry!r}")
    return tuple(entry)


class Tech:
    """A kit's layers, rules and devices, with lengths in integer nm on the kit's grid.

    The drawing code names conductors by role: the first conductor (landed by the device contact), the bus
    conductor one level up, and the crossing conductor above that.
    """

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
        if not _number(kit["grid"]) or kit["grid"] <= 0:
            raise KitError(f"{source}: kit.grid must be a positive length in um, got {kit['grid']!r}")
        self.grid = round(kit["grid"] * NM)
        self.vdd = float(kit["vdd"])

        self.layers = {}
        for name, entry in table["layers"].items():
            if entry == ABSENT and f"layers.{name}" in MAY_BE_ABSENT:
                continue
            self.layers[name] = _layer(entry, f"{source}: layers.{name}")
        self.labels = {name: _layer(entry, f"{source}: labels.{name}") for name, entry in table.get("labels", {}).items()}
        self.rules = {name: _rule(entry, f"{source}: rules.{name}", f"rules.{name}" in MAY_BE_ABSENT)
                      for name, entry in table["rules"].items()}

        stack = table["stack"]
        self.metals, self.cuts = list(stack["metals"]), list(stack["cuts"])
        if len(self.metals) != len(self.cuts) or len(self.metals) < 3:
            raise KitError(f"{source}: stack.metals and stack.cuts must be equally long, with three conductors "
                           "at least")
        self.cut = {}
        for name in self.cuts:
            keys = CUT_KEYS + (CONTACT_KEYS if name == self.cuts[0] else VIA_KEYS)
            self.cut[name] = self._section(table, "cut", name, keys)
        self.metal = {}
        for name in self.metals:
            keys = METAL_KEYS + (("sheet_space",) if name == table["mim"]["bottom"] else ())
            self.metal[name] = self._section(table, "metal", name, keys, absent=("area",))
        for name in [*self.metals, *self.cuts]:
            if name not in self.layers:
                raise KitError(f"{source}: layers.{name} is missing")

        mim = table["mim"]
        self.mim = {key: mim[key] for key in MIM_VALUES}
        self.mim_rules = {key: _rule(value, f"{source}: mim.{key}", f"mim.{key}" in MAY_BE_ABSENT)
                          for key, value in mim.items() if key not in MIM_VALUES}
        for key in ("density", "edge_growth"):
            if not _number(mim[key]) or mim[key] < 0:
                raise KitError(f"{source}: mim.{key} must be a number, got {mim[key]!r}")
        for key in ("bottom", "top", "top_cut"):
            if mim[key] not in self.layers:
                raise KitError(f"{source}: mim.{key} names {mim[key]!r}, which is not a layer")
        self.devices = table["devices"]
        self.xschem = table["xschem"]
        for key, value in self.xschem.items():
            if not isinstance(value, str) or not value:
                raise KitError(f"{source}: xschem.{key} must be a text, got {value!r}")
        for key in ("min_length", "min_width"):
            if not _number(self.devices[key]) or self.devices[key] <= 0:
                raise KitError(f"{source}: devices.{key} must be a length in um, got {self.devices[key]!r}")

    def _section(self, table, section, name, keys, absent=()):
        entry = table.get(section, {}).get(name)
        if not isinstance(entry, dict):
            raise KitError(f"{self.source}: {section}.{name} is missing")
        for key in keys:
            if key not in entry:
                raise KitError(f"{self.source}: {section}.{name}.{key} is missing")
        return {key: _rule(value, f"{self.source}: {section}.{name}.{key}", key in absent)
                for key, value in entry.items()}

    # conductor roles
    @property
    def first_conductor(self):
        return self.metals[0]

    @property
    def bus_conductor(self):
        return self.metals[1]

    @property
    def crossing_conductor(self):
        return self.metals[2]

    @property
    def device_contact(self):
        return self.cuts[0]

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

    def rule(self, name, on=None, absent=None):
        """A rule in nm (an area in nm2). Without on, a front-end rule; on a cut or conductor of the stack, that
        layer's rule; on "mim", the MIM's. A rule that the kit declares absent gives absent, which the caller
        must then give."""
        if on is None:
            rules, where = self.rules, f"rules.{name}"
        elif on == "mim":
            rules, where = self.mim_rules, f"mim.{name}"
        elif on in self.cut:
            rules, where = self.cut[on], f"cut.{on}.{name}"
        elif on in self.metal:
            rules, where = self.metal[on], f"metal.{on}.{name}"
        else:
            raise KitError(f"{self.source}: {on!r} is no cut or conductor of the stack")
        if name not in rules:
            raise KitError(f"{self.source}: {where} is missing")
        if rules[name] is None:
            if absent is None:
                raise KitError(f"{self.source}: {where} is \"{ABSENT}\", but the drawing needs it")
            return absent
        if name == "area":
            return round(rules[name].um * NM * NM)
        return rules[name].nm

    def snap(self, um):
        """A length in um to nm on the grid, to the nearest grid step."""
        return round(um * NM / self.grid) * self.grid

    def snap_up(self, nm):
        return math.ceil(nm / self.grid - 1e-9) * self.grid

    def snap_down(self, nm):
        return math.floor(nm / self.grid + 1e-9) * self.grid

    def on_grid(self, um):
        return abs(um * NM / self.grid - round(um * NM / self.grid)) < 1e-6

    def above(self, metal):
        """The cut that lands on the next conductor up, and that conductor."""
        index = self.metals.index(metal) + 1
        return self.cuts[index], self.metals[index]


def load(name):
    path = KITS / f"{name}.toml"
    if not path.is_file() or name.startswith(TABLES):
        raise KitError(f"no kit called {name!r}; the kits are {', '.join(kits())}")
    return Tech(read(path), source=path.name)


def read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{Path(path).name} is not valid TOML: {error}") from None


def sizes(name):
    """The sizes table of a kit, checked against the kit."""
    tech = load(name)
    path = KITS / f"sizes_{name}.toml"
    if not path.is_file():
        raise KitError(f"no sizes table for kit {name!r} ({path.name})")
    return check_sizes(tech, read(path), path.name)


def check_sizes(tech, table, source="sizes"):
    """The table, once every entry is one that the kit can draw; else a KitError naming the entry."""
    for section, wanted in SIZES.items():
        entries = table.get(section)
        if not isinstance(entries, dict):
            raise KitError(f"{source}: section [{section}] is missing")
        known = wanted["devices"] + wanted["values"] + wanted.get("optional", ())
        for key in entries:
            if key not in known:
                raise KitError(f"{source}: {section}.{key} is not a sizes entry; the entries are {', '.join(known)}")
        for key in wanted["devices"] + wanted["values"]:
            if key not in entries:
                raise KitError(f"{source}: {section}.{key} is missing")
        for key in wanted["devices"] + tuple(key for key in OPTIONAL_DEVICES if key in entries):
            _check_device(tech, entries[key], f"{source}: {section}.{key}")
    for section in table:
        if section not in SIZES:
            raise KitError(f"{source}: section [{section}] is not a sizes section; the sections are "
                           f"{', '.join(SIZES)}")
    _check_mim(tech, table["pipeline_cell"], f"{source}: pipeline_cell")
    _check_wells(tech, table["pipeline_cell"], f"{source}: pipeline_cell")
    return table


def _check_wells(tech, entries, where):
    """The storage cell's wells: an isolated p-well needs the kit's deep n-well, and neither well bias may
    forward bias a junction over the signal range."""
    isolated = entries.get("isolated_pwell", False)
    if not isinstance(isolated, bool):
        raise KitError(f"{where}.isolated_pwell must be true or false, got {isolated!r}")
    if isolated and "deep_nwell" not in tech.layers:
        raise KitError(f"{where}.isolated_pwell: kit {tech.name} has no deep n-well to isolate a p-well in")
    missing = [name for name in DEEP_NWELL_RULES if tech.rules.get(name) is None]
    if isolated and missing:
        raise KitError(f"{where}.isolated_pwell: kit {tech.name} gives no {', '.join(missing)}, which the "
                       "isolated p-well is drawn by")
    if "pwell_above_vss" in entries and not isolated:
        raise KitError(f"{where}.pwell_above_vss needs isolated_pwell = true: the common p-well is vss")
    for key in ("nwell_below_vdd", "pwell_above_vss"):
        value = entries.get(key, 0.0)
        if not _number(value) or not 0 <= value <= SIGNAL_EDGE:
            raise KitError(f"{where}.{key} must be a bias from 0 to {SIGNAL_EDGE:g} V, got {value!r}, so that no "
                           f"junction is forward biased over the signal range")


def _length(tech, value, where, least):
    if not _number(value) or value <= 0:
        raise KitError(f"{where} must be a positive length in um, got {value!r}")
    if not tech.on_grid(value):
        raise KitError(f"{where} = {value:g} um is off the kit's {tech.grid / NM:g} um grid")
    if tech.snap(value) < round(least * NM):
        raise KitError(f"{where} = {value:g} um is below the kit's least {least:g} um")


def _check_device(tech, entry, where):
    if not isinstance(entry, dict):
        raise KitError(f"{where} must be a table {{w, l, fingers}}, got {entry!r}")
    for key in entry:
        if key not in ("w", "l", "fingers"):
            raise KitError(f"{where}.{key} is not a device size; a device has w, l and fingers")
    for key in ("w", "l", "fingers"):
        if key not in entry:
            raise KitError(f"{where}.{key} is missing")
    fingers = entry["fingers"]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise KitError(f"{where}.fingers must be a positive whole number, got {fingers!r}")
    if not _number(entry["w"]) or entry["w"] <= 0:
        raise KitError(f"{where}.w must be a positive width in um, got {entry['w']!r}")
    _length(tech, entry["w"] / fingers, f"{where}.w per finger", tech.devices["min_width"])
    _length(tech, entry["l"], f"{where}.l", tech.devices["min_length"])


def _check_mim(tech, entries, where):
    from .primitives import mim

    if not _number(entries["mim_ff"]) or entries["mim_ff"] <= 0:
        raise KitError(f"{where}.mim_ff must be a positive capacitance in fF, got {entries['mim_ff']!r}")
    _length(tech, entries["mim_width"], f"{where}.mim_width", tech.rule("width", "mim") / NM)
    try:
        mim.length_for(tech, entries["mim_ff"], tech.snap(entries["mim_width"]))
    except ValueError as error:
        raise KitError(f"{where}.mim_ff: {error}") from None
