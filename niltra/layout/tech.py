import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

ROOT = Path(__file__).resolve().parents[2]
TECH_FILE = ROOT / "layout" / "tech" / "sg13g2.yaml"


class TechError(Exception):
    pass


@dataclass
class Technology:
    library: str
    layers: dict
    vias: dict
    taps: dict
    templates: dict = field(default_factory=dict)
    grids: dict = field(default_factory=dict)

    def layer(self, name, purpose="drawing"):
        try:
            return self.layers[(name, purpose)]
        except KeyError:
            raise TechError(f"layer {name}.{purpose} is not in the kit's layer map") from None


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    return Path(root)


def read_layer_map(path):
    # routing layers: drawing, pin and label purposes from the stream map
    layers = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            tokens = line.split()
            if not tokens or tokens[0].startswith("#"):
                continue
            if len(tokens) != 4 or not tokens[2].isdigit() or not tokens[3].isdigit():
                raise TechError(f"{path}:{number}: cannot read '{line.strip()}'")
            name, purposes, layer, datatype = tokens[0], tokens[1].split(","), int(tokens[2]), int(tokens[3])
            if name == "NAME" and "/" in tokens[1]:
                layers.setdefault((tokens[1].split("/")[0], "label"), (layer, datatype))
            elif "NET" in purposes or purposes == ["VIA"]:
                layers.setdefault((name, "drawing"), (layer, datatype))
            elif purposes[0] == "PIN" and datatype != 0:
                layers.setdefault((name, "pin"), (layer, datatype))
    return layers


def read_layer_properties(path):
    # front-end layers that the stream map leaves out
    text = Path(path).read_text()
    layers = {}
    for name, source in re.findall(r"<name>([\w]+)\.(?:drawing)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = (int(part) for part in source.split("/"))
        layers[(name, "drawing")] = (layer, datatype)
    if not layers:
        raise TechError(f"{path}: no drawing layers found")
    return layers


def _pins(entry):
    return {
        name: Pin(xy=np.array(pin["xy"]), layer=list(pin["layer"]), netname=name)
        for name, pin in entry["pins"].items()
    }


def _routing_grid(name, spec, via):
    vertical, horizontal = spec["vertical"], spec["horizontal"]

    def mapping(value, dtype=int):
        return CircularMapping(elements=[value], dtype=dtype)

    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_v", scope=[0, vertical["pitch"]], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_h", scope=[0, horizontal["pitch"]], elements=[0]),
        vwidth=mapping(vertical["width"]),
        hwidth=mapping(horizontal["width"]),
        vextension=mapping(vertical["extension"]),
        hextension=mapping(horizontal["extension"]),
        vlayer=mapping([vertical["layer"], "drawing"], object),
        hlayer=mapping([horizontal["layer"], "drawing"], object),
        pin_vlayer=mapping([vertical["layer"], "pin"], object),
        pin_hlayer=mapping([horizontal["layer"], "pin"], object),
        viamap=CircularMappingArray(elements=[[via]], dtype=object),
        xcolor=mapping("not MPT", object),
        ycolor=mapping("not MPT", object),
        primary_grid=spec["primary"],
        vextension0=mapping(vertical["extension"]),
        hextension0=mapping(horizontal["extension"]),
    )


def load(templates_file=None, tech_file=TECH_FILE, root=None):
    spec = yaml.safe_load(Path(tech_file).read_text())
    root = kit_root() if root is None else Path(root)
    layers = read_layer_properties(root / spec["kit_files"]["layer_properties"])
    layers.update(read_layer_map(root / spec["kit_files"]["layer_map"]))
    tech = Technology(library=spec["library"], layers=layers, vias=spec["vias"], taps=spec["taps"])

    for name, via in spec["vias"].items():
        half = np.max([via["bottom_pad"], via["top_pad"]], axis=0) // 2
        tech.templates[name] = NativeInstanceTemplate(libname=tech.library, cellname=name,
                                                      bbox=np.array([-half, half]))

    if templates_file is not None:
        generated = yaml.safe_load(Path(templates_file).read_text())
        for role, entry in generated["templates"].items():
            tech.templates[role] = NativeInstanceTemplate(libname=generated["library"],
                                                          cellname=entry["cellname"],
                                                          bbox=np.array(entry["bbox"]), pins=_pins(entry))

    pitch = spec["placement"]["pitch"]
    tech.grids["placement"] = PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_v", scope=[0, pitch[0]], elements=[0]),
        hgrid=OneDimGrid(name="placement_h", scope=[0, pitch[1]], elements=[0]))
    for name, grid in spec["routing"].items():
        tech.grids[name] = _routing_grid(name, grid, tech.templates[grid["via"]])
    return tech
