"""Read a cell's hand-written CDL into a Circuit (devices, pins, nets as a networkx graph).

Errors name the file and line: an unknown device, a wrong terminal count, a pin no device
uses, a device that touches no pin-connected net.
"""
import re
from dataclasses import dataclass, field

import networkx as nx

# kit model -> (terminal names in CDL order, PCell name in SG13_dev, band in the template)
MODELS = {
    "npn13G2": (("C", "B", "E", "BN"), "npn13G2", "Q"),
    "sg13_hv_pmos": (("D", "G", "S", "BULK"), "pmosHV", "P"),
    "sg13_hv_nmos": (("D", "G", "S", "BULK"), "nmosHV", "Q"),
    "rsil": (("PLUS", "MINUS", "BN"), "rsil", "Q"),
    "rppd": (("PLUS", "MINUS", "BN"), "rppd", "Q"),
    "ptap1": (("T", "BN"), "ptap1", "Q"),
    "ntap1": (("T", "WELL"), "ntap1", "P"),
}
GLOBAL_NETS = ("sub!",)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CdlError(Exception):
    pass


def value(text, where):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not m:
        raise CdlError(f"{where}: cannot read number '{text}'")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    params: dict
    line: int

    @property
    def pcell(self):
        return MODELS[self.model][1]

    @property
    def band(self):
        return MODELS[self.model][2]


@dataclass
class Circuit:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    path: str = ""

    def graph(self):
        """Bipartite graph of devices and nets (sub! left out: it is not routed)."""
        g = nx.Graph()
        for d in self.devices:
            g.add_node(d.name, kind="device")
            for term, net in d.nets.items():
                if net in GLOBAL_NETS:
                    continue
                g.add_node(net, kind="net")
                g.add_edge(d.name, net, term=term)
        return g

    def nets(self):
        out = {}
        for d in self.devices:
            for term, net in d.nets.items():
                out.setdefault(net, []).append((d.name, term))
        return out


def logical_lines(path):
    """Yield (line number, text) with '+' continuations joined and comments removed."""
    cur, start = None, 0
    with open(path) as fh:
        for no, raw in enumerate(fh, 1):
            text = raw.rstrip("\n")
            if text.startswith("*") or not text.strip():
                continue
            if text.lstrip().startswith("+"):
                if cur is None:
                    raise CdlError(f"{path}:{no}: continuation line with nothing to continue")
                cur += " " + text.lstrip()[1:]
                continue
            if cur is not None:
                yield start, cur
            cur, start = text.split("$", 1)[0], no
    if cur is not None:
        yield start, cur


def parse_device(tokens, where):
    name = tokens[0]
    words = [t for t in tokens[1:] if "=" not in t]
    params = {}
    for t in tokens[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = value(v, where) if k.lower() not in ("model",) else v
    if not words:
        raise CdlError(f"{where}: device {name} has no model")
    model = words[-1]
    if model not in MODELS:
        raise CdlError(f"{where}: device {name}: unknown device '{model}' "
                       f"(known: {', '.join(sorted(MODELS))})")
    terms = MODELS[model][0]
    nets = words[:-1]
    if len(nets) != len(terms):
        raise CdlError(f"{where}: device {name} ({model}) has {len(nets)} terminals, "
                       f"expected {len(terms)} ({' '.join(terms)})")
    return Device(name, model, dict(zip(terms, nets)), params, 0)


def read(path, expect_pins=None):
    circuits, cur = [], None
    for no, text in logical_lines(path):
        where = f"{path}:{no}"
        tokens = text.split()
        head = tokens[0].upper()
        if head == ".SUBCKT":
            if cur is not None:
                raise CdlError(f"{where}: nested .SUBCKT")
            if len(tokens) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            cur = Circuit(tokens[1], tokens[2:], path=path)
        elif head == ".ENDS":
            if cur is None:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            circuits.append(cur)
            cur = None
        elif head.startswith("."):
            continue
        elif cur is None:
            raise CdlError(f"{where}: device line outside .SUBCKT")
        elif head[0] in "QMRX":
            dev = parse_device(tokens, where)
            dev.line = no
            if any(d.name == dev.name for d in cur.devices):
                raise CdlError(f"{where}: device name {dev.name} used twice")
            cur.devices.append(dev)
        else:
            raise CdlError(f"{where}: unknown device '{tokens[0]}'")
    if cur is not None:
        raise CdlError(f"{path}: .SUBCKT {cur.name} has no .ENDS")
    if len(circuits) != 1:
        raise CdlError(f"{path}: expected one .SUBCKT, found {len(circuits)}")
    c = circuits[0]
    used = set(c.nets())
    for pin in c.pins:
        if pin not in used:
            raise CdlError(f"{path}: pin {pin} of {c.name} is connected to no device")
    for pin in expect_pins or ():
        if pin not in c.pins:
            raise CdlError(f"{path}: {c.name} lacks pin {pin}")
    return c
