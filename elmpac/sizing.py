"""Hand sizing of the storage cell's switches from the devices table of each kit (devices_KIT.toml).

Every estimate is a short formula on per-um figures that ngspice measured once per kit and corner, so a
designer can redo each one by hand from the table.
"""

import argparse
import functools
import math
import sys
import time
from dataclasses import dataclass, replace

from . import devices as simulation
from . import tech

SOURCE_OHM = 2000.0
WRITE_NS = 12.5
REFERENCE_NS = 100.0
HOLD_US = 3.2
STEP_V = 0.6
MARGIN_V = 0.3                  # the signal range is MARGIN_V to VDD - MARGIN_V
LEVEL_STEP_V = 0.05
TRANSFER_LEVELS = 13
BUS_CELLS = 16
EDGE_DUMMIES = 2                # each loads wbus as one idle cell's write switch does
BUS_WIRE_FF = 40.0              # wbus along 16 cells, about 0.15 fF/um over some 270 um
AGREEMENT = 1.5
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

FIGURES = ("gds_us_per_um", "cgg_on_ff_per_um", "cgd_off_ff_per_um", "charge_fc_per_um",
           "junction_end_ff_per_um", "junction_inner_ff_per_um", "noise_factor")


class SizingError(tech.KitError):
    pass


# the devices table

class Devices:
    """A kit's devices table; every lookup names the entry that it cannot read."""

    def __init__(self, table, source="devices table"):
        self.table, self.source = table, source
        for key in ("kit", "finger_um", "corners", "matching", "nmos", "pmos"):
            if key not in table:
                raise SizingError(f"{source}: {key} is missing")
        if not isinstance(table["corners"], dict) or not table["corners"]:
            raise SizingError(f"{source}: corners must be a table of corners")
        self.kit = table["kit"]

    @classmethod
    def load(cls, kit):
        tech.load(kit)
        path = tech.KITS / f"devices_{kit}.toml"
        if not path.is_file():
            raise SizingError(f"no devices table for kit {kit!r} ({path.name}); "
                              f"`python -m elmpac.sizing devices {kit}` writes it")
        try:
            table = tech.read(path)
        except tech.KitError as error:
            raise SizingError(str(error)) from None
        return cls(table, path.name)

    def corners(self):
        return list(self.table["corners"])

    def corner(self, name):
        entry = self.table["corners"].get(name)
        if not isinstance(entry, dict):
            raise SizingError(f"{self.source} has no corner {name!r}; the corners are {', '.join(self.corners())}")
        for key in ("vdd", "temp", "mim_scale"):
            _number(entry.get(key), f"{self.source}: corners.{name}.{key}")
        levels = entry.get("levels")
        if not isinstance(levels, list) or len(levels) < 2 or not all(_is_number(level) for level in levels) \
                or any(high <= low for low, high in zip(levels, levels[1:])):
            raise SizingError(f"{self.source}: corners.{name}.levels must be a rising list of levels in V")
        return entry

    def figure(self, kind, length, corner, name):
        """One figure of a device at a corner: a list over the corner's levels, or a number."""
        levels = self.corner(corner)["levels"]
        where = f"{self.source}: {kind}.{length:g}.{corner}.{name}"
        entry = self.table.get(kind)
        if not isinstance(entry, dict):
            raise SizingError(f"{self.source}: {kind} is missing")
        if f"{length:g}" not in entry:
            raise SizingError(f"{self.source}: {kind} has no figures at L = {length:g} um; the lengths are "
                              f"{', '.join(entry)}")
        rows = entry[f"{length:g}"].get(corner) if isinstance(entry[f"{length:g}"], dict) else None
        if not isinstance(rows, dict):
            raise SizingError(f"{self.source}: {kind}.{length:g}.{corner} is missing")
        if name not in rows:
            raise SizingError(f"{where} is missing")
        value = rows[name]
        if name in FIGURES:
            if not isinstance(value, list) or len(value) != len(levels) or not all(map(_is_number, value)):
                raise SizingError(f"{where} must be {len(levels)} numbers, one per level")
            return value
        return _number(value, where)

    def at(self, kind, length, corner, name, level, reach=0.0):
        """A figure at a level, linear between the table's levels, and on the line through the last two levels
        up to reach V beyond the table."""
        levels = self.corner(corner)["levels"]
        values = self.figure(kind, length, corner, name)
        if not levels[0] - reach - 1e-9 <= level <= levels[-1] + reach + 1e-9:
            raise SizingError(f"{self.source}: {corner} has no figures at {level:g} V (levels {levels[0]:g} to "
                              f"{levels[-1]:g} V)")
        index = next((index for index in range(1, len(levels)) if level <= levels[index] + 1e-9), len(levels) - 1)
        low, high = levels[index - 1], levels[index]
        share = (level - low) / (high - low)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def matching(self, kind, length):
        entry = self.table["matching"].get(kind, {})
        if not isinstance(entry, dict) or not isinstance(entry.get(f"{length:g}"), dict):
            raise SizingError(f"{self.source}: matching.{kind}.{length:g} is missing")
        return _number(entry[f"{length:g}"].get("avt_mv_um"), f"{self.source}: matching.{kind}.{length:g}.avt_mv_um")


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(value, where):
    if not _is_number(value):
        raise SizingError(f"{where} must be a number, got {value!r}")
    return float(value)


# a candidate

@dataclass(frozen=True)
class Device:
    w: float            # um, all fingers
    l: float
    fingers: int

    @property
    def finger(self):
        return self.w / self.fingers


@dataclass(frozen=True)
class Candidate:
    """A storage cell to estimate. Dummies are storage-side devices with both terminals on st, as wide as
    the given fraction of their switch device, gated by the opposite phase. shared_drain shares the bus-side
    end column (there is one when a device has an odd number of fingers) with the mirrored neighbour."""
    write_n: Device
    write_p: Device
    read_n: Device
    read_p: Device
    mim_ff: float
    dummy_n: float = 0.0
    dummy_p: float = 0.0
    shared_drain: bool = False
    coupling_ff: float = 0.0        # st to each bus
    st_wire_ff: float = 0.0
    nwell_below_vdd: float = 0.0    # every pmos
    pwell_above_vss: float = 0.0    # the write nmos, in an isolated p-well

    @classmethod
    def from_sizes(cls, kit, **changes):
        table = tech.sizes(kit)["pipeline_cell"]
        switches = {name: Device(float(table[name]["w"]), float(table[name]["l"]), int(table[name]["fingers"]))
                    for name in ("write_n", "write_p", "read_n", "read_p")}
        wells = {key: float(table.get(key, 0.0)) for key in ("nwell_below_vdd", "pwell_above_vss")}
        dummies = {key: float(table[key]["w"]) / float(table[switch]["w"])
                   for key, switch in (("dummy_n", "write_n"), ("dummy_p", "write_p")) if key in table}
        return replace(cls(mim_ff=float(table["mim_ff"]), **switches, **wells, **dummies), **changes)


KIND = {"write_n": "nmos", "write_p": "pmos", "read_n": "nmos", "read_p": "pmos"}


def signal_levels(vdd):
    """Every 50 mV from 0.3 V to VDD - 0.3 V, and VDD - 0.3 V itself."""
    count = math.floor((vdd - 2 * MARGIN_V) / LEVEL_STEP_V + 1e-9)
    levels = [round(MARGIN_V + LEVEL_STEP_V * index, 6) for index in range(count + 1)]
    return levels + ([round(vdd - MARGIN_V, 6)] if levels[-1] < vdd - MARGIN_V - 1e-9 else [])


# body effect

def body_law(devices, kind, length, corner):
    """The threshold of a device (its magnitude for the pmos) as a function of its source-to-body voltage, from
    the table's fitted vt0, gamma and phi: Vt = vt0 + gamma (sqrt(phi + Vsb) - sqrt(phi))."""
    vt0, gamma, phi = (devices.figure(kind, length, corner, name) for name in ("vt0_v", "body_gamma", "body_phi_v"))
    if gamma < 0 or phi <= 0:
        raise SizingError(f"{devices.source}: {kind}.{length:g}.{corner} needs a body_gamma of 0 or more and a "
                          f"body_phi_v above 0, got {gamma:g} and {phi:g}")

    def law(source_body):
        if not _is_number(source_body) or phi + source_body <= 0:
            raise SizingError(f"{devices.source}: a source-to-body voltage of {source_body!r} V is past the "
                              f"{kind}'s -phi = {-phi:g} V, where the body-effect formula ends")
        return vt0 + gamma * (math.sqrt(phi + source_body) - math.sqrt(phi))

    law.slope = lambda source_body: gamma / (2 * math.sqrt(phi + source_body))
    return law


def threshold(devices, kind, length, corner, source_body):
    """Volts of a device's threshold at a source-to-body voltage."""
    return body_law(devices, kind, length, corner)(source_body)


def well_bias(bias, name="well bias"):
    """A well's bias inwards from its rail, in V, within what the sizes table allows."""
    if not _is_number(bias) or not 0 <= bias <= tech.SIGNAL_EDGE + 1e-12:
        raise SizingError(f"{name} must be from 0 to {tech.SIGNAL_EDGE:g} V, got {bias!r}")
    return float(bias)


def rail_distance(devices, kind, corner, level):
    """The source-to-body voltage of a device at a level with its body on its rail (VSS or VDD)."""
    return level if kind == "nmos" else devices.corner(corner)["vdd"] - level


def threshold_drop(devices, kind, length, corner, level, bias):
    """Volts by which a well biased inwards by bias lowers the threshold of a device at a level."""
    law = body_law(devices, kind, length, corner)
    distance = rail_distance(devices, kind, corner, level)
    return law(distance) - law(distance - well_bias(bias))


def equivalent_level(devices, kind, length, corner, level, bias):
    """The level at which the device with its body on the rail has the overdrive that it has at level in a well
    biased inwards by bias.

    With x the source-to-body voltage on the rail, the gate overdrive is VDD - x - Vt(x) on the rail and
    VDD - x - Vt(x - bias) in the well, so the level sought has x' + Vt(x') = x + Vt(x - bias). It lies
    between x - bias and x, where x' + Vt(x') rises steadily, so Newton's steps kept in that interval find it.
    """
    bias = well_bias(bias)
    law = body_law(devices, kind, length, corner)
    distance = rail_distance(devices, kind, corner, level)
    target = distance + law(distance - bias)
    low, high = distance - bias, distance
    found = low
    for _ in range(50):
        step = (found + law(found) - target) / (1 + law.slope(found))
        found = min(max(found - step, low), high)
        if abs(step) < 1e-10:
            break
    else:
        raise SizingError(f"no level of equal overdrive found for the {kind} at {level:g} V in a well {bias:g} V in")
    return found if kind == "nmos" else devices.corner(corner)["vdd"] - found


# on-resistance

def conductance(devices, device, kind, corner, level, bias=0.0):
    """Siemens of one device fully on at a level, with no drain-source voltage, its well biased inwards from the
    rail by bias V.

    A biased device conducts as the device on the rail does at the level of equal gate overdrive, so the well
    bias only moves the level at which the table is read; that level may lie up to bias V beyond the table,
    where the device is in strong inversion and its conductance close to a straight line.
    """
    if not well_bias(bias):
        return device.w * devices.at(kind, device.l, corner, "gds_us_per_um", level) * 1e-6
    moved = equivalent_level(devices, kind, device.l, corner, level, bias)
    return device.w * devices.at(kind, device.l, corner, "gds_us_per_um", moved, reach=bias) * 1e-6


def bias_of(candidate, name):
    """The well bias of a switch device: the n-wells hold every pmos, the isolated p-well only the write nmos."""
    if KIND[name] == "pmos":
        return well_bias(candidate.nwell_below_vdd, "nwell_below_vdd")
    return well_bias(candidate.pwell_above_vss, "pwell_above_vss") if name == "write_n" else 0.0


def switch_resistance(devices, candidate, corner, level, switch="write"):
    """The n and p devices of a switch in parallel, each in its well."""
    return 1 / sum(conductance(devices, getattr(candidate, name), KIND[name], corner, level, bias_of(candidate, name))
                   for name in (f"{switch}_n", f"{switch}_p"))


def peak(levels, conductances):
    """(least conductance, its level), placed by a parabola through the least sample and its two neighbours,
    because the peak of the resistance falls between samples. The first of equal least samples is taken."""
    if len(levels) != len(conductances) or len(levels) < 2:
        raise SizingError(f"a peak needs two or more levels with a conductance each, got {len(levels)} and "
                          f"{len(conductances)}")
    for value in conductances:
        _number(value, "a conductance")
    least = conductances.index(min(conductances))
    if least in (0, len(levels) - 1):
        return conductances[least], levels[least]
    (x0, x1, x2), (y0, y1, y2) = levels[least - 1:least + 2], conductances[least - 1:least + 2]
    # the parabola y0 + a (x - x0) + b (x - x0)(x - x1) and its vertex
    a = (y1 - y0) / (x1 - x0)
    b = ((y2 - y1) / (x2 - x1) - a) / (x2 - x0)
    if b <= 0:
        return y1, x1
    level = (x0 + x1) / 2 - a / (2 * b)
    return y0 + a * (level - x0) + b * (level - x0) * (level - x1), level


def on_resistance(devices, candidate, corner, switch="write"):
    """(the worst ohms over the signal range, the level where it peaks)."""
    levels = signal_levels(devices.corner(corner)["vdd"])
    least, level = peak(levels, [1 / switch_resistance(devices, candidate, corner, level, switch)
                                 for level in levels])
    return 1 / least, level


# capacitances, in fF

def columns(device):
    """(end, inner) contact columns of each side: st takes the even columns (the outer ones), the bus the odd."""
    last = device.fingers
    sides = {"st": range(0, last + 1, 2), "bus": range(1, last + 1, 2)}
    return {side: (sum(index in (0, last) for index in found), sum(index not in (0, last) for index in found))
            for side, found in sides.items()}


def junction_ff(devices, device, kind, corner, level, end, inner):
    finger = device.finger
    return finger * (end * devices.at(kind, device.l, corner, "junction_end_ff_per_um", level)
                     + inner * devices.at(kind, device.l, corner, "junction_inner_ff_per_um", level))


def side_ff(devices, candidate, name, side, corner, level, on):
    """One switch device's load on one side: its junctions, and its overlap when off or half its channel
    when on."""
    device, kind = getattr(candidate, name), KIND[name]
    end, inner = columns(device)[side]
    if side == "bus" and candidate.shared_drain and device.fingers % 2:
        end = end / 2
    gate = (device.w * devices.at(kind, device.l, corner, "cgg_on_ff_per_um", level) / 2 if on
            else device.w * devices.at(kind, device.l, corner, "cgd_off_ff_per_um", level))
    return junction_ff(devices, device, kind, corner, level, end, inner) + gate


def dummies(candidate):
    """The storage-side dummies as devices, each with the fingers of its switch device."""
    found = []
    for name, share in (("write_n", candidate.dummy_n), ("write_p", candidate.dummy_p)):
        if share > 0:
            device = getattr(candidate, name)
            found.append((KIND[name], Device(device.w * share, device.l, device.fingers)))
    return found


def dummy_ff(devices, kind, device, corner, level, on):
    """A dummy with every column on st: its whole channel when on, both overlaps when off."""
    gate = (device.w * devices.at(kind, device.l, corner, "cgg_on_ff_per_um", level) if on
            else 2 * device.w * devices.at(kind, device.l, corner, "cgd_off_ff_per_um", level))
    return junction_ff(devices, device, kind, corner, level, 2, device.fingers - 1) + gate


def node_ff(devices, candidate, corner, level, writing):
    """The storage node: the MIM at the corner, the wire, the coupling to both buses, the switches' st side
    and the dummies (on while the cell holds, off while it is written)."""
    total = candidate.mim_ff * devices.corner(corner)["mim_scale"] + candidate.st_wire_ff + 2 * candidate.coupling_ff
    for name in KIND:
        total += side_ff(devices, candidate, name, "st", corner, level, on=writing and name.startswith("write"))
    for kind, device in dummies(candidate):
        total += dummy_ff(devices, kind, device, corner, level, on=not writing)
    return total


def bus_ff(devices, candidate, corner, level, row=False, wire_ff=BUS_WIRE_FF):
    """wbus while the cell is written: its own switch's bus side, and on a channel row the idle cells and edge
    dummies (their write switches off) and the wire."""
    total = sum(side_ff(devices, candidate, name, "bus", corner, level, on=True) for name in ("write_n", "write_p"))
    if row:
        idle = sum(side_ff(devices, candidate, name, "bus", corner, level, on=False)
                   for name in ("write_n", "write_p"))
        total += (BUS_CELLS - 1 + EDGE_DUMMIES) * idle + wire_ff
    return total


# settling

def settling_steps(vdd):
    """(start, end) of every step of the settling bench."""
    low, high = MARGIN_V, vdd - MARGIN_V
    ends = sorted(set(signal_levels(vdd)) | {round(vdd / 2, 6)})
    steps = []
    for end in ends:
        if end > low + 1e-9:
            steps.append((round(max(low, end - STEP_V), 6), end))
        if end < high - 1e-9:
            steps.append((round(min(high, end + STEP_V), 6), end))
    if high - low < STEP_V - 1e-9:
        for start in (low, vdd / 2 - STEP_V / 2, high - STEP_V):
            steps += [(round(start, 6), round(start + STEP_V, 6)), (round(start + STEP_V, 6), round(start, 6))]
    return steps


def left_after(time_ns, start, end, source_ohm, bus, node, resistance, points=400):
    """Volts still to go after time_ns of a step from start to end, bus and node in fF, resistance(v) the
    switch's ohms with st at v.

    We take the Elmore time constant tau(v) = Rs (Cbus + Cnode) + R(v) Cnode and integrate dt = tau dV / (end - v)
    along the step. Near the end it is exp(-t / tau(end)); what the step spends elsewhere shifts t by
    J = integral of (tau(v) - tau(end)) / |end - v| dv, so the error is |step| exp(-(t - J) / tau(end)).
    """
    def tau(level):
        return (source_ohm * (bus + node) + resistance(level) * node) * 1e-15

    span = end - start
    final = tau(end)
    shift = 0.0
    for index in range(points):
        level = start + span * (index + 0.5) / points
        shift += (tau(level) - final) / abs(end - level) * abs(span) / points
    return abs(span) * math.exp(-(time_ns * 1e-9 - shift) / final)


def settling_error(devices, candidate, corner, start, end, row=False, wire_ff=BUS_WIRE_FF):
    """The held difference after a 12.5 ns and a 100 ns write of one step, in V; C taken at the end level."""
    bus = bus_ff(devices, candidate, corner, end, row, wire_ff)
    node = node_ff(devices, candidate, corner, end, writing=True)

    # both windows sample the switch at the same levels
    @functools.lru_cache(maxsize=None)
    def resistance(level):
        return switch_resistance(devices, candidate, corner, level)

    return (left_after(WRITE_NS, start, end, SOURCE_OHM, bus, node, resistance)
            - left_after(REFERENCE_NS, start, end, SOURCE_OHM, bus, node, resistance))


def worst_settling(devices, candidate, corner, row=False, wire_ff=BUS_WIRE_FF):
    """(error in V, (start, end)) of the worst step."""
    vdd = devices.corner(corner)["vdd"]
    return max((settling_error(devices, candidate, corner, start, end, row, wire_ff), (start, end))
               for start, end in settling_steps(vdd))


# droop

def device_leakage(devices, device, kind, corner):
    """Amperes that one off device leaks from st with the bus at the opposite level. The table's figure has
    one end column per finger on the node; the node junction's share of it is counted once for every st-side
    column of the device."""
    whole = devices.figure(kind, device.l, corner, "leakage_pa_per_um")
    channel = devices.figure(kind, device.l, corner, "leakage_channel_pa_per_um")
    st_columns = sum(columns(device)["st"])
    return (device.w * channel + st_columns * device.finger * max(whole - channel, 0.0)) * 1e-12


def leakage(devices, candidate, corner):
    """The four switches' leakage, each counted as if all flowed one way."""
    return sum(device_leakage(devices, getattr(candidate, name), kind, corner) for name, kind in KIND.items())


def kick(devices, candidate, corner, level):
    """Volts that both buses' swing of VDD - 0.6 V couples onto st."""
    swing = devices.corner(corner)["vdd"] - 2 * MARGIN_V
    return 2 * candidate.coupling_ff * swing / node_ff(devices, candidate, corner, level, writing=False)


def droop(devices, candidate, corner):
    """(volts over 3.2 us from leakage, and from the bus kick), each at the written level where it is worse."""
    vdd = devices.corner(corner)["vdd"]
    current = leakage(devices, candidate, corner)
    levels = (MARGIN_V, vdd - MARGIN_V)
    return (max(current * HOLD_US * 1e-6 / (node_ff(devices, candidate, corner, level, writing=False) * 1e-15)
                for level in levels),
            max(kick(devices, candidate, corner, level) for level in levels))


# pedestal

def pedestal(devices, candidate, corner, level):
    """Volts that st moves as the write switch opens: half of each device's channel charge and its overlap's
    share of the whole gate swing, less what the dummies take as they turn on."""
    vdd = devices.corner(corner)["vdd"]
    charge = 0.0
    for name, sign in (("write_n", -1), ("write_p", 1)):
        device, kind = getattr(candidate, name), KIND[name]
        share = candidate.dummy_n if kind == "nmos" else candidate.dummy_p
        channel = devices.at(kind, device.l, corner, "charge_fc_per_um", level)
        overlap = devices.at(kind, device.l, corner, "cgd_off_ff_per_um", level)
        # dummies swing the other way, with both their overlaps on st
        charge += sign * device.w * ((0.5 - share) * channel + (1 - 2 * share) * overlap * vdd)
    return charge / node_ff(devices, candidate, corner, level, writing=False)


def transfer_levels(vdd):
    return [MARGIN_V + (vdd - 2 * MARGIN_V) * index / (TRANSFER_LEVELS - 1) for index in range(TRANSFER_LEVELS)]


def deviation(levels, values):
    """The largest distance of the values from their least-squares line."""
    count = len(levels)
    mean_x, mean_y = sum(levels) / count, sum(values) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(levels, values))
             / sum((x - mean_x) ** 2 for x in levels))
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(levels, values))


def pedestal_spread(devices, candidate, corner):
    """The transfer deviation that the pedestal alone gives, in V, over 13 levels as the transfer bench."""
    levels = transfer_levels(devices.corner(corner)["vdd"])
    return deviation(levels, [pedestal(devices, candidate, corner, level) for level in levels])


def pedestal_sigma(devices, candidate, corner="tt", shared_draw=False):
    """Cell-to-cell pedestal sigma at VDD/2, in V, from threshold mismatch alone.

    A threshold shift dVt moves a channel's charge by its channel capacitance (Cgg on less both overlaps)
    times dVt, with sigma(Vt) = Avt / sqrt(W L). Each switch device gives half its share to st, a dummy all.
    Fingers draw their thresholds apart, unless shared_draw: a SKY130 device written as m fingers draws one
    threshold for all of them, with the sigma of one finger.
    """
    level = devices.corner(corner)["vdd"] / 2
    variance = 0.0
    parts = [(KIND[name], getattr(candidate, name), 0.5) for name in ("write_n", "write_p")]
    parts += [(kind, device, 1.0) for kind, device in dummies(candidate)]
    for kind, device, share in parts:
        channel = (devices.at(kind, device.l, corner, "cgg_on_ff_per_um", level)
                   - 2 * devices.at(kind, device.l, corner, "cgd_off_ff_per_um", level)) * device.w * 1e-15
        area = (device.finger if shared_draw else device.w) * device.l
        sigma_vt = devices.matching(kind, device.l) * 1e-3 / math.sqrt(area)
        variance += (share * channel * sigma_vt) ** 2
    return math.sqrt(variance) / (node_ff(devices, candidate, corner, level, writing=False) * 1e-15)


# noise

def kt_over_c(temp, farads):
    """Volts rms."""
    return math.sqrt(BOLTZMANN * (temp + KELVIN) / farads)


def noise_factor(devices, candidate, corner, level):
    """The sampled node's noise over kT/C: the 2 kOhm source (factor 1) in series with the switch, whose
    factor is each device's weighted by its share of the conductance."""
    parts = [(conductance(devices, getattr(candidate, name), KIND[name], corner, level, bias_of(candidate, name)),
              devices.at(KIND[name], getattr(candidate, name).l, corner, "noise_factor", level))
             for name in ("write_n", "write_p")]
    switch = sum(g for g, _ in parts)
    factor = sum(g * gamma for g, gamma in parts) / switch
    return (SOURCE_OHM + factor / switch) / (SOURCE_OHM + 1 / switch)


def noise(devices, candidate, corner):
    """(worst expected .noise reading, worst kT/C of the held node), in V rms, at 0.3 V, VDD/2, VDD - 0.3 V.
    The bus's capacitance, which only filters the source's share, is left out."""
    entry = devices.corner(corner)
    levels = (MARGIN_V, entry["vdd"] / 2, entry["vdd"] - MARGIN_V)
    sampled = max(kt_over_c(entry["temp"], node_ff(devices, candidate, corner, level, writing=True) * 1e-15)
                  * math.sqrt(noise_factor(devices, candidate, corner, level)) for level in levels)
    held = max(kt_over_c(entry["temp"], node_ff(devices, candidate, corner, level, writing=False) * 1e-15)
               for level in levels)
    return sampled, held


# picking and comparing

def worst(figures, what="figures", label="figure"):
    """(name, value) of the largest of {name: value}; the first such name on a tie."""
    if not figures:
        raise SizingError(f"no {what} to pick the worst of")
    for name, value in figures.items():
        _number(value, f"{label} {name}")
    return max(figures.items(), key=lambda item: item[1])


def worst_corner(devices, estimate, corners=None):
    """(corner, figure) where estimate(devices, corner) is largest, over the table's corners or those given."""
    return worst({corner: estimate(devices, corner) for corner in (corners or devices.corners())})


def agrees(estimate, simulated, factor=AGREEMENT):
    """Whether a hand estimate is within a factor of a simulated figure, either way."""
    for name, value in (("estimate", estimate), ("simulated figure", simulated)):
        if not _is_number(value) or value <= 0:
            raise SizingError(f"the {name} must be a positive number, got {value!r}")
    return max(estimate / simulated, simulated / estimate) <= factor


def check_agreement(name, estimate, simulated, factor=AGREEMENT):
    if not agrees(estimate, simulated, factor):
        raise SizingError(f"{name}: the hand estimate {estimate:.4g} and the simulation {simulated:.4g} differ by "
                          f"more than a factor of {factor:g}")


def released_charge(devices, device, kind, corner, level):
    """Coulombs that a full gate swing moves into drain and source together: the channel and both overlaps."""
    vdd = devices.corner(corner)["vdd"]
    return device.w * (devices.at(kind, device.l, corner, "charge_fc_per_um", level)
                       + 2 * devices.at(kind, device.l, corner, "cgd_off_ff_per_um", level) * vdd) * 1e-15


def against_simulation(devices, candidate, check):
    """(figure, hand estimate, simulated) for the write switch of a check table (device_check_KIT.toml, which
    the devices command writes): on-resistance at ss_hot at its peak level, leakage at ff_hot, the charge of
    a 1 ns gate edge at tt and VDD/2, and at ss_cold the on-resistance with the check table's well biases at
    its peak level and each device's threshold drop at VDD/2 for a well biased inwards."""
    def entry(corner, name):
        found = check.get("corners", {}).get(corner, {}).get(name)
        if found is None:
            raise SizingError(f"the check table has no {corner}.{name}")
        return found

    def top(name):
        if name not in check:
            raise SizingError(f"the check table has no {name}")
        return _number(check[name], f"the check table's {name}")

    # the check decks hold each body on its rail and carry no dummies
    candidate = replace(candidate, nwell_below_vdd=0.0, pwell_above_vss=0.0, dummy_n=0.0, dummy_p=0.0)
    rows = []
    levels, ron = entry("ss_hot", "levels"), entry("ss_hot", "ron_ohm")
    highest = max(range(len(ron)), key=ron.__getitem__)
    rows.append((f"write switch Ohm at ss_hot, {levels[highest]:g} V",
                 switch_resistance(devices, candidate, "ss_hot", levels[highest]), ron[highest]))
    for name in ("write_n", "write_p"):
        device, kind = getattr(candidate, name), KIND[name]
        rows.append((f"{name} leakage pA at ff_hot", device_leakage(devices, device, kind, "ff_hot") * 1e12,
                     entry("ff_hot", f"leakage_pa_{kind}")))
        half = devices.corner("tt")["vdd"] / 2
        levels = entry("tt", "levels")
        if half not in levels:
            raise SizingError(f"the check table has no tt level at {half:g} V")
        rows.append((f"{name} charge fC at tt, {half:g} V", released_charge(devices, device, kind, "tt", half) * 1e15,
                     entry("tt", f"charge_fc_{kind}")[levels.index(half)]))

    biased = replace(candidate, nwell_below_vdd=top("nwell_below_vdd"), pwell_above_vss=top("pwell_above_vss"))
    levels, ron = entry(DEAD_ZONE_CORNER, "levels"), entry(DEAD_ZONE_CORNER, "ron_biased_ohm")
    worst_level = levels[max(range(len(ron)), key=ron.__getitem__)]
    rows.append((f"write switch Ohm at {DEAD_ZONE_CORNER}, {worst_level:g} V, n-well {biased.nwell_below_vdd:g} V "
                 f"below VDD, p-well {biased.pwell_above_vss:g} V above VSS",
                 switch_resistance(devices, biased, DEAD_ZONE_CORNER, worst_level), max(ron)))
    half = devices.corner(DEAD_ZONE_CORNER)["vdd"] / 2
    bias = top("threshold_bias_v")
    for name in ("write_n", "write_p"):
        device, kind = getattr(candidate, name), KIND[name]
        rows.append((f"{name} threshold drop mV at {DEAD_ZONE_CORNER}, {half:g} V, well {bias:g} V in",
                     threshold_drop(devices, kind, device.l, DEAD_ZONE_CORNER, half, bias) * 1e3,
                     entry(DEAD_ZONE_CORNER, f"threshold_drop_v_{kind}") * 1e3))
    return rows


def check_lines(devices, candidate, path):
    """Lines of a table of the hand estimates beside a check table's figures."""
    if not path.is_file():
        raise SizingError(f"no check table {path.name}; `python -m elmpac.sizing devices {devices.kit}` writes it")
    try:
        check = tech.read(path)
    except tech.KitError as error:
        raise SizingError(str(error)) from None
    lines = ["| figure | hand | simulated | hand over simulated |", "|" + " --- |" * 4]
    for name, estimate, simulated in against_simulation(devices, candidate, check):
        lines.append(f"| {name} | {estimate:.4g} | {simulated:.4g} | {estimate / simulated:.3f} |")
    return lines


# the dead zone

@dataclass(frozen=True)
class Gate:
    name: str
    write_n: Device
    write_p: Device
    nwell_below_vdd: float = 0.0
    pwell_above_vss: float = 0.0
    seen_ohm: float = None      # the peak at ss 27 C that earlier schematic runs gave


# Write gates near the slow corner's peak in a fixed cell, so that the figures stay put when the sizes table
# changes. The SKY130 gates are the first cut and the levers tried on it at schematic level (DR-15), with the
# peaks seen then. The table's figures are those of 3 um fingers, which the SKY130 models bin apart from 6 um
# ones, so the doubled pfet in 6 um fingers shows what the hand figure leaves out.
DEAD_ZONE = {
    "sky130": {
        "cell": {"read_n": Device(1.0, 0.15, 1), "read_p": Device(1.0, 0.15, 1), "mim_ff": 265.0},
        "gates": [Gate("first cut, 12/0.15 and 12/0.16 um", Device(12.0, 0.15, 4), Device(12.0, 0.16, 4),
                       seen_ohm=12700.0),
                  Gate("pfet doubled to 24/0.16 um", Device(12.0, 0.15, 4), Device(24.0, 0.16, 8), seen_ohm=9900.0),
                  Gate("pfet doubled, in four 6 um fingers", Device(12.0, 0.15, 4), Device(24.0, 0.16, 4)),
                  Gate("pfet at L = 0.15 um", Device(12.0, 0.15, 4), Device(12.0, 0.15, 4), seen_ohm=10900.0),
                  Gate("n-well 0.3 V below VDD, p-well 0.3 V above VSS", Device(12.0, 0.15, 4),
                       Device(12.0, 0.16, 4), 0.3, 0.3, seen_ohm=6400.0)],
    },
    "sg13g2": {
        "cell": {"read_n": Device(4.0, 0.13, 2), "read_p": Device(4.0, 0.13, 2), "mim_ff": 290.0},
        "gates": [Gate("sized, 12/0.13 and 16/0.13 um", Device(12.0, 0.13, 3), Device(16.0, 0.13, 4)),
                  Gate("n-well 0.3 V below VDD", Device(12.0, 0.13, 3), Device(16.0, 0.13, 4), 0.3)],
    },
}
DEAD_ZONE_CORNER = "ss_cold"


def dead_zone_gates(kit):
    if kit not in DEAD_ZONE:
        tech.load(kit)
        raise SizingError(f"no dead-zone gates for kit {kit!r}; there are gates for {', '.join(DEAD_ZONE)}")
    return DEAD_ZONE[kit]["gates"]


def dead_zone_cell(kit, gate):
    """The fixed cell of a kit with the gate as its write switch."""
    dead_zone_gates(kit)
    return Candidate(write_n=gate.write_n, write_p=gate.write_p, nwell_below_vdd=gate.nwell_below_vdd,
                     pwell_above_vss=gate.pwell_above_vss, **DEAD_ZONE[kit]["cell"])


def as_entry(device):
    return {"w": device.w, "l": device.l, "fingers": device.fingers}


def simulated_gates(kit, corner=DEAD_ZONE_CORNER, gates=None):
    """{gate name: (peak ohms, level)} of the dead-zone gates forced with a test current every 10 mV, one
    ngspice run."""
    gates = gates or dead_zone_gates(kit)
    levels, found = simulation.gate_resistance(kit, simulation.corners(kit)[corner], {
        gate.name: (as_entry(gate.write_n), as_entry(gate.write_p), gate.nwell_below_vdd, gate.pwell_above_vss)
        for gate in gates})
    result = {}
    for name, ohms in found.items():
        least, level = peak(levels, [1 / value for value in ohms])
        result[name] = (1 / least, level)
    return result


def worst_step(errors):
    """((start, end), error) of the largest of {(start, end): error}; the first such step on a tie."""
    return worst(errors, "settling steps", "settling error of the step")


def dead_zone(devices, kit, simulated=None, corner=DEAD_ZONE_CORNER):
    """Lines of the dead-zone tables of a kit: each gate's peak by hand (and simulated, where given), and the
    settling error of every step of the settling bench with each gate in the fixed cell, alone."""
    gates = dead_zone_gates(kit)
    entry = devices.corner(corner)
    cell = DEAD_ZONE[kit]["cell"]
    lines = [f"{kit} at {corner} ({entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C); the cell alone with a "
             f"{cell['read_n'].w:g} um read gate and {cell['mim_ff']:g} fF, no coupling or wire on st", "",
             "| gate | hand peak (Ohm at V) | simulated peak (Ohm at V) | hand over simulated | seen before (Ohm) |",
             "|" + " --- |" * 5]
    steps = settling_steps(entry["vdd"])
    errors = {}
    half = entry["vdd"] / 2
    devices_used = sorted({(kind, getattr(gate, name).l) for gate in gates
                           for name, kind in (("write_n", "nmos"), ("write_p", "pmos"))})
    body = ["", f"Body effect at {corner}: Vt = vt0 + gamma (sqrt(phi + Vsb) - sqrt(phi)), and what it gives with the "
            f"source at VDD/2 = {half:g} V:", "",
            "| device | vt0 (V) | gamma (V^0.5) | phi (V) | Vt with the body on its rail (V) | "
            "drop for a well 0.3 V in (mV) |", "|" + " --- |" * 6]
    for kind, length in devices_used:
        law = body_law(devices, kind, length, corner)
        figures = [devices.figure(kind, length, corner, name) for name in ("vt0_v", "body_gamma", "body_phi_v")]
        body.append(f"| {kind} L = {length:g} um | {figures[0]:.3f} | {figures[1]:.3f} | {figures[2]:.3f} | "
                    f"{law(half):.3f} | {threshold_drop(devices, kind, length, corner, half, 0.3) * 1e3:.1f} |")
    for gate in gates:
        candidate = dead_zone_cell(kit, gate)
        ohms, level = on_resistance(devices, candidate, corner)
        if simulated and gate.name in simulated:
            sim_ohms, sim_level = simulated[gate.name]
            sim_text, ratio = f"{sim_ohms:.0f} at {sim_level:.3f}", f"{ohms / sim_ohms:.3f}"
        else:
            sim_text, ratio = "not simulated", ""
        seen = f"{gate.seen_ohm:.0f}" if gate.seen_ohm else ""
        lines.append(f"| {gate.name} | {ohms:.0f} at {level:.3f} | {sim_text} | {ratio} | {seen} |")
        errors[gate.name] = {step: settling_error(devices, candidate, corner, *step) for step in steps}

    lines += body
    lines += ["", "Settling error of each step (mV), from below and from above the end level:", "",
              "| end level (V) | " + " | ".join(f"gate {index + 1} from below | from above"
                                                for index, _ in enumerate(gates)) + " |",
              "|" + " --- |" * (1 + 2 * len(gates))]
    for end in sorted({end for _, end in steps}):
        cells = []
        for gate in gates:
            for below in (True, False):
                found = [error for (start, stop), error in errors[gate.name].items()
                         if stop == end and (start < end) == below]
                cells.append(" / ".join(f"{error * 1e3:.3g}" for error in found))
        lines.append(f"| {end:g} | " + " | ".join(cells) + " |")
    lines.append("")
    for index, gate in enumerate(gates):
        (start, end), error = worst_step(errors[gate.name])
        lines.append(f"gate {index + 1} ({gate.name}): the step from {start:g} V to {end:g} V binds, "
                     f"{error * 1e3:.3g} mV")
    return lines


# reports

def device_figures(devices, candidate):
    """Lines of the key figures of a devices table."""
    lines = ["| corner | Ron of 1/1 um at peak (kOhm um) | at (V) | write switch of the sizes table (Ohm) | "
             "leakage nmos, pmos (pA/um) | charge at VDD/2 nmos, pmos (fC/um) |", "|" + " --- |" * 6]
    unit = replace(candidate, write_n=replace(candidate.write_n, w=1.0, fingers=1),
                   write_p=replace(candidate.write_p, w=1.0, fingers=1))
    for corner in devices.corners():
        per_um, level = on_resistance(devices, unit, corner)
        switch, _ = on_resistance(devices, candidate, corner)
        half = devices.corner(corner)["vdd"] / 2
        leak = [devices.figure(KIND[name], getattr(candidate, name).l, corner, "leakage_pa_per_um")
                for name in ("write_n", "write_p")]
        charge = [devices.at(KIND[name], getattr(candidate, name).l, corner, "charge_fc_per_um", half)
                  for name in ("write_n", "write_p")]
        lines.append(f"| {corner} | {per_um / 1000:.2f} | {level:.2f} | {switch:.0f} | {leak[0]:.3g}, {leak[1]:.3g} "
                     f"| {charge[0]:.3f}, {charge[1]:.3f} |")
    lines += ["", "| corner | noise factor nmos at 0.3 V | pmos at VDD - 0.3 V | nmos, pmos at VDD/2 |",
              "|" + " --- |" * 4]
    for corner in devices.corners():
        vdd = devices.corner(corner)["vdd"]
        n, p = candidate.write_n.l, candidate.write_p.l
        lines.append(f"| {corner} | {devices.at('nmos', n, corner, 'noise_factor', MARGIN_V):.3f} | "
                     f"{devices.at('pmos', p, corner, 'noise_factor', vdd - MARGIN_V):.3f} | "
                     f"{devices.at('nmos', n, corner, 'noise_factor', vdd / 2):.3f}, "
                     f"{devices.at('pmos', p, corner, 'noise_factor', vdd / 2):.3f} |")
    return lines


def estimates(devices, candidate, corners, row=False):
    """Lines of a table of every estimate of a candidate at the corners given, and the worst of each."""
    lines = ["| corner | Ron peak (Ohm at V) | worst step (V) | settling (mV) | C write, held at VDD/2 (fF) | "
             "droop leak (mV) | kick (mV) | pedestal at VDD/2 (mV) | spread (mV) | noise, kT/C (uV) |",
             "|" + " --- |" * 10]
    for corner in corners:
        ron, at = on_resistance(devices, candidate, corner)
        error, (start, end) = worst_settling(devices, candidate, corner, row)
        half = devices.corner(corner)["vdd"] / 2
        written, held = (node_ff(devices, candidate, corner, half, writing) for writing in (True, False))
        leak, bus_kick = droop(devices, candidate, corner)
        sampled, ktc = noise(devices, candidate, corner)
        lines.append(f"| {corner} | {ron:.0f} at {at:.2f} | {start:.2f} to {end:.2f} | {error * 1e3:.3g} | "
                     f"{written:.1f}, {held:.1f} | {leak * 1e3:.3g} | {bus_kick * 1e3:.3g} | "
                     f"{pedestal(devices, candidate, corner, half) * 1e3:.2f} | "
                     f"{pedestal_spread(devices, candidate, corner) * 1e3:.2f} | {sampled * 1e6:.1f}, {ktc * 1e6:.1f} |")
    worst_droop = worst_corner(devices, lambda table, corner: sum(droop(table, candidate, corner)), corners)
    worst_spread = worst_corner(devices, lambda table, corner: pedestal_spread(table, candidate, corner), corners)
    worst_noise = worst_corner(devices, lambda table, corner: noise(table, candidate, corner)[0], corners)
    lines += ["", f"worst droop {worst_droop[1] * 1e3:.3g} mV at {worst_droop[0]}, worst pedestal spread "
              f"{worst_spread[1] * 1e3:.2f} mV at {worst_spread[0]}, worst noise {worst_noise[1] * 1e6:.1f} uV at "
              f"{worst_noise[0]}",
              f"pedestal sigma at tt {pedestal_sigma(devices, candidate) * 1e3:.3f} mV with every finger drawn apart"]
    if simulation.per_finger(tech.load(devices.kit)):
        lines[-1] += (f", {pedestal_sigma(devices, candidate, shared_draw=True) * 1e3:.3f} mV with one draw for the "
                      "m fingers of a device, as the models draw it")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("devices", help="simulate the device figures of a kit into elmpac/kits/devices_KIT.toml"
                        ).add_argument("kit")
    commands.add_parser("figures", help="print the key figures of a kit's devices table").add_argument("kit")
    estimate = commands.add_parser("estimate", help="print the hand estimates of the cell in the sizes table")
    estimate.add_argument("kit")
    estimate.add_argument("--corner", action="append", help="a corner of the devices table (every one by default)")
    estimate.add_argument("--row", action="store_true", help="the cell on a channel row rather than alone")
    estimate.add_argument("--coupling-ff", type=float, default=0.0, help="st to each bus, fF")
    commands.add_parser("checks", help="print the hand estimates of the check table's write switch beside its "
                        "simulated figures").add_argument("kit")
    zone = commands.add_parser("deadzone", help="print the slow corner's peak on-resistance and the settling of "
                               "every step for the kit's dead-zone gates")
    zone.add_argument("kit")
    zone.add_argument("--simulate", action="store_true", help="also simulate each gate's peak with ngspice")
    study_command = commands.add_parser("study", help="screen candidates, simulate the best alone and on a channel "
                                        "row, and write the chosen sizes")
    study_command.add_argument("kit")
    study_command.add_argument("--workers", type=int, default=4, help="ngspice runs at a time, one thread each")
    study_command.add_argument("--report", action="store_true", help="print the study without writing the sizes")
    args = parser.parse_args(argv)
    try:
        if args.command == "study":
            from . import study
            return study.main(args.kit, args.workers, write=not args.report)
        if args.command == "devices":
            start = time.monotonic()
            for path in simulation.write(args.kit):
                print(f"wrote {path.relative_to(simulation.PROJECT)}")
            print(f"{args.kit}: {time.monotonic() - start:.0f} s")
            return 0
        devices = Devices.load(args.kit)
        if args.command == "deadzone":
            dead_zone_gates(args.kit)
            simulated = simulated_gates(args.kit) if args.simulate else None
            print("\n".join(dead_zone(devices, args.kit, simulated)))
            return 0
        candidate = Candidate.from_sizes(args.kit, coupling_ff=getattr(args, "coupling_ff", 0.0))
        if args.command == "figures":
            print("\n".join(device_figures(devices, candidate)))
        elif args.command == "checks":
            print("\n".join(check_lines(devices, candidate, simulation.FIXTURES / f"device_check_{args.kit}.toml")))
        else:
            print("\n".join(estimates(devices, candidate, args.corner or devices.corners(), args.row)))
    except (tech.KitError, simulation.SimulationError) as error:
        print(f"elmpac.sizing: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
