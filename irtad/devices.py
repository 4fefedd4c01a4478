"""Kit devices as hdl21 ExternalModules, built from the kit file's [devices.*] table.

Each kit device (nmos, pmos, mimcap, hres) becomes our own `h.ExternalModule` named after the model
subcircuit, with the kit file's pin order and parameter names, and a parameter class with exactly those
parameters. hdl21's PDK packages (sky130-hdl21, ihp-hdl21) and generic primitives (h.Mos, h.Res, ...) are
not used: see /work/scratch/flow/HDL21_NOTES.md (quoted in the README) for why.

Sizes are plain numbers in the kit's netlist unit (`netlist_length_unit`; micrometres on sky130, where the
combined library sets `.option scale=1e-6`); the multiplier parameter is `m`, never `mult`.

    dev = for_kit("sky130A")
    @h.module
    class Cell:
        a, b, vss = h.Ports(3)
        m1 = dev.nmos(w=2, l=0.15, nf=1, m=1)(d=a, g=b, s=vss, b=vss)
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import hdl21 as h

from .kit import KitError, load_kit

# Parameter kinds: lengths are positive numbers in the kit's netlist unit, counts are positive integers.
LENGTH_PARAMS = {"w", "l"}
COUNT_PARAMS = {"nf", "m"}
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


def _length(role: str, name: str, value) -> float:
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise DeviceError(f"{role}: {name}={value!r} is not a number (plain numbers in the kit's unit only)") from None
    v = round(v, SIZE_DECIMALS)
    if not math.isfinite(v) or v <= 0:
        raise DeviceError(f"{role}: {name}={value!r} must be a positive finite number")
    return int(v) if v == int(v) else v


def _count(role: str, name: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DeviceError(f"{role}: {name}={value!r} must be a positive integer")
    return value


@dataclass
class KitDevices:
    kit_name: str
    length_unit: str
    devices: dict[str, KitDevice] = field(default_factory=dict)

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
                args[p] = _length(role, p, given[p])
            else:
                args[p] = _count(role, p, given.get(p, 1))
        return dev.module(dev.paramclass(**args))

    def nmos(self, w, l, nf: int = 1, m: int = 1):
        return self._call("nmos", w=w, l=l, nf=nf, m=m)

    def pmos(self, w, l, nf: int = 1, m: int = 1):
        return self._call("pmos", w=w, l=l, nf=nf, m=m)

    def mimcap(self, w, l, m: int = 1):
        return self._call("mimcap", w=w, l=l, m=m)

    def hres(self, l, m: int = 1):
        # ngspice 45 here does not reliably apply `m` to sky130_fd_pr__res_xhigh_po_0p35 (a subckt that calls
        # another subckt): with m=2 the current stayed that of m=1 in three of four decks tried (scratch runs),
        # while m on the FETs and the MIM cap worked. Parallel resistors are therefore separate instances.
        if m != 1:
            raise DeviceError(f"hres: m={m!r}; only m=1 (ngspice does not reliably apply m to this model): "
                              f"use separate instances in parallel")
        return self._call("hres", l=l, m=m)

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
    if unit != "um":
        # Only the micrometre convention (plain numbers, .option scale in the library) is built so far.
        raise KitError(f"kit {name}: netlist_length_unit {unit!r} is not supported by irtad.devices yet")
    out = KitDevices(kit_name=name, length_unit=unit)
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
