import json

from niltra.sizing import Cap, fmt_um


def pcell_params(device):
    if isinstance(device, Cap):
        return {"w": fmt_um(device.side), "l": fmt_um(device.side)}
    return {"w": fmt_um(device.w), "l": fmt_um(device.l), "ng": str(device.ng)}


def device_list(point, tech, cell="sr_cell"):
    devices = []
    for role, device in point.devices(cell).items():
        devices.append({
            "role": role,
            "kind": "cap" if isinstance(device, Cap) else "mos",
            "pcell": device.pcell,
            "cellname": f"{cell}_{role}",
            "params": pcell_params(device),
        })
    for role, tap in tech.taps.items():
        devices.append({
            "role": role,
            "kind": "tap",
            "pcell": tap["pcell"],
            "cellname": f"{cell}_{role}",
            "params": {"w": fmt_um(tap["w"]), "l": fmt_um(tap["l"])},
        })
    return {"library": tech.library, "cell": cell, "devices": devices}


def write(point, tech, path, cell="sr_cell"):
    from niltra.netlist import write_atomic
    write_atomic(path, json.dumps(device_list(point, tech, cell), indent=1) + "\n")
