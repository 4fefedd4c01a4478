"""Kit devices as hdl21 ExternalModules, built from the kit file's [devices.*] table.

Each kit device (nmos, pmos, mimcap, hres) becomes our own `h.ExternalModule` named after the model
subcircuit, with the kit file's pin order and parameter names, and a parameter class with exactly those
parameters. hdl21's PDK packages (sky130-hdl21, ihp-hdl21) and generic primitives (h.Mos, h.Res, ...) are
not used: see /work/scratch/flow/HDL21_NOTES.md (quoted in the README) for why.

Sizes are given in micrometres and written in the kit's convention (`netlist_length_unit`):
- "um" (sky130): plain numbers, because the combined library sets `.option scale=1e-6` (`w=5 l=1`);
- "m" (ihp-sg13g2): the models take metres and no scale option is set, so each length is written as micrometres
  with the `u` suffix (`w=5u l=1u`); hdl21 writes an `h.Prefixed` micro value that way.
Any other unit is refused. The multiplier parameter is `m`, never `mult`; the finger count is the kit's `nf`
(sky130) or `ng` (ihp-sg13g2), given as `nf=` to nmos()/pmos() on either kit.

    dev = for_kit("sky130A")
    @h.module
    class Cell:
        a, b, vss = h.Ports(3)
        m1 = dev.nmos(w=2, l=0.15, nf=1, m=1)(d=a, g=b, s=vss, b=vss)
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from decimal import Decimal

import hdl21 as h

from .kit import KitError, load_kit

# Parameter kinds: lengths are positive numbers in the kit's netlist unit, counts are positive integers.
LENGTH_PARAMS = {"w", "l"}
COUNT_PARAMS = {"nf", "ng", "m"}
FINGER_PARAMS = ("nf", "ng")
# netlist_length_unit -> the suffix written after a micrometre size ("" for plain numbers in a scaled library).
LENGTH_UNITS = {"um": "", "m": "u"}
DEVICE_ROLES = ("nmos", "pmos", "mimcap", "hres")
# Sizes are rounded to this many decimals of the netlist unit (1e-6 um on sky130) before netlisting, so that
# float noise such as 0.1+0.2 = 0.30000000000000004 is not written; hdl21 writes the repr of the number.
SIZE_DECIMALS = 6


class DeviceError(ValueError):
    """A device size or count that cannot be netlisted."""


@dataclass
class KitDevice:
    role: str                 # nmos, pmos, mimcap, hres
    model: str                # model subcircuit name
    pins: tuple[str, ...]     # in the order the model subcircuit declares them
    params: tuple[str, ...]   # parameter names the model takes, in the order they are written
    module: h.ExternalModule
    paramclass: type


def _make_paramclass(role: str, params: tuple[str, ...]) -> type:
    attrs = {"__doc__": f"Parameters of the kit's {role} device, as the kit file names them."}
    for p in params:
        if p in LENGTH_PARAMS:
            attrs[p] = h.Param(dtype=h.Scalar, desc=f"{p} in the kit's netlist length unit")
        elif p in COUNT_PARAMS:
            attrs[p] = h.Param(dtype=int, desc=f"{p} (count)", default=1)
        else:
            raise KitError(f"device {role}: parameter '{p}' has no known kind (lengths {sorted(LENGTH_PARAMS)}, "
                           f"counts {sorted(COUNT_PARAMS)})")
    # Parameters without default must come first for the dataclass behind h.paramclass.
    ordered = {k: attrs[k] for k in attrs if k == "__doc__"}
    ordered.update({k: attrs[k] for k in params if k in LENGTH_PARAMS})
    ordered.update({k: attrs[k] for k in params if k in COUNT_PARAMS})
    cls = type(f"{role.capitalize()}Params", (), ordered)
    return h.paramclass(cls)


def _length(role: str, name: str, value, unit: str = "um"):
    """A size given in micrometres, as the kit's netlist writes it: a plain number ("um") or an hdl21 micro value
    written `<number>u` ("m")."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeviceError(f"{role}: {name}={value!r} is not a number (sizes are given as micrometre numbers)")
    v = round(float(value), SIZE_DECIMALS)
    if not math.isfinite(v) or v <= 0:
        raise DeviceError(f"{role}: {name}={value!r} must be a positive finite number")
    v = int(v) if v == int(v) else v
    if unit == "um":
        return v
    if unit == "m":
        return h.Prefixed(number=Decimal(um_text(v)), prefix=h.Prefix.MICRO)
    raise DeviceError(f"{role}: netlist length unit {unit!r} is not one of {sorted(LENGTH_UNITS)}")


def um_text(v: float) -> str:
    """A micrometre size as plain decimal text (no exponent): 5 -> '5', 0.5 -> '0.5', 13.59 -> '13.59'."""
    return f"{v:.{SIZE_DECIMALS}f}".rstrip("0").rstrip(".")


def _count(role: str, name: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DeviceError(f"{role}: {name}={value!r} must be a positive integer")
    return value


@dataclass
class KitDevices:
    kit_name: str
    length_unit: str
    devices: dict[str, KitDevice] = field(default_factory=dict)
    hres_w: float | None = None     # the kit's [sizing.hres] w (um), written where the resistor model takes w

    def _call(self, role: str, **values):
        dev = self.devices.get(role)
        if dev is None:
            raise KitError(f"kit {self.kit_name} has no device '{role}'")
        given = {k: v for k, v in values.items() if v is not None}
        unknown = set(given) - set(dev.params)
        if unknown:
            raise DeviceError(f"{role} ({dev.model}) takes {list(dev.params)}, not {sorted(unknown)}")
        args = {}
        for p in dev.params:
            if p in LENGTH_PARAMS:
                if p not in given:
                    raise DeviceError(f"{role}: {p} is required")
                args[p] = _length(role, p, given[p], self.length_unit)
            else:
                args[p] = _count(role, p, given.get(p, 1))
        return dev.module(dev.paramclass(**args))

    def _fet(self, role: str, w, l, nf: int, m: int):
        dev = self.devices.get(role)
        if dev is None:
            raise KitError(f"kit {self.kit_name} has no device '{role}'")
        fingers = [p for p in FINGER_PARAMS if p in dev.params]
        if len(fingers) != 1:
            raise KitError(f"kit {self.kit_name} device {role}: one finger-count parameter of {FINGER_PARAMS} "
                           f"expected, found {fingers}")
        return self._call(role, w=w, l=l, m=m, **{fingers[0]: nf})

    def nmos(self, w, l, nf: int = 1, m: int = 1):
        """nf: the finger count, written as the kit's nf or ng."""
        return self._fet("nmos", w, l, nf, m)

    def pmos(self, w, l, nf: int = 1, m: int = 1):
        return self._fet("pmos", w, l, nf, m)

    def pins(self, role: str) -> tuple[str, ...]:
        """The model's pins in order (connect an instance positionally: dict(zip(pins, nets)))."""
        dev = self.devices.get(role)
        if dev is None:
            raise KitError(f"kit {self.kit_name} has no device '{role}'")
        return dev.pins

    def mimcap(self, w, l, m: int = 1):
        return self._call("mimcap", w=w, l=l, m=m)

    def hres(self, l, m: int = 1, w=None):
        """l (um) per segment. The width is written only where the kit's model takes one (rhigh: w; sky130's
        xhigh_po_0p35 has its width in its name): by default the kit's [sizing.hres] w, the width its sizing
        constants hold for."""
        # ngspice 45 here does not reliably apply `m` to sky130_fd_pr__res_xhigh_po_0p35 (a subckt that calls
        # another subckt): with m=2 the current stayed that of m=1 in three of four decks tried (scratch runs),
        # while m on the FETs and the MIM cap worked. Parallel resistors are therefore separate instances.
        if m != 1:
            raise DeviceError(f"hres: m={m!r}; only m=1 (ngspice does not reliably apply m to this model): "
                              f"use separate instances in parallel")
        dev = self.devices.get("hres")
        if dev is not None and "w" in dev.params:
            if w is None:
                w = self.hres_w
            if w is None:
                raise DeviceError(f"hres ({dev.model}) takes w and the kit file gives no [sizing.hres] w")
        return self._call("hres", l=l, m=m, w=w)

    def by_model(self) -> dict[str, KitDevice]:
        return {d.model: d for d in self.devices.values()}


_CACHE: dict[str, KitDevices] = {}


def for_kit(kit: dict | str) -> KitDevices:
    """The kit's devices as hdl21 ExternalModules (one set per kit name, built once per process)."""
    kit = load_kit(kit) if isinstance(kit, str) else kit
    name = kit["kit"]["name"]
    if name in _CACHE:
        return _CACHE[name]
    unit = kit["kit"].get("netlist_length_unit")
    if unit not in LENGTH_UNITS:
        raise KitError(f"kit {name}: netlist_length_unit {unit!r} is not one of {sorted(LENGTH_UNITS)}")
    hres_w = kit.get("sizing", {}).get("hres", {}).get("w")
    if hres_w is not None and (isinstance(hres_w, bool) or not isinstance(hres_w, (int, float))
                               or not math.isfinite(hres_w) or hres_w <= 0):
        raise KitError(f"kit {name}: [sizing.hres] w = {hres_w!r} is not a positive number of micrometres")
    out = KitDevices(kit_name=name, length_unit=unit, hres_w=hres_w)
    for role, d in kit["devices"].items():
        pins = tuple(d["pins"])
        params = tuple(d["params"])
        if "m" not in params or "mult" in params:
            raise KitError(f"kit {name} device {role}: the multiplier must be 'm' (not 'mult')")
        module = h.ExternalModule(
            name=d["model"],
            domain=d["model"],
            desc=f"kit {name} device {role}: {d['model']}",
            port_list=[h.Inout(name=p) for p in pins],
            paramtype=_make_paramclass(role, params),
        )
        out.devices[role] = KitDevice(role, d["model"], pins, params, module, module.paramtype)
    _CACHE[name] = out
    return out
