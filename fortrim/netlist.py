"""Device lookup in a SPICE netlist, schematic or extracted."""

import re
from dataclasses import dataclass

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str


def logical_lines(text):
    # join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), [port.lower() for port in ports], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            # ngspice keeps the first of two definitions of one subcircuit
            subckts.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"instance without nodes: {line}")
            current[2].append((words[0].lower(), nodes[:-1], nodes[-1]))
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subckts


def flatten(subckts, top, path, prefix, nets):
    # nets maps the top subcircuit's ports to names in the caller's frame
    ports, instances = subckts[top]
    devices = []
    for name, nodes, model in instances:
        local = [nets.get(node, f"{prefix}{node}") for node in nodes]
        if model in MOS_MODELS:
            if len(local) != 4:
                raise NetlistError(f"{name} in {top} has {len(local)} nodes, not 4")
            devices.append(Device(f"{path}{name}", model, local[0], local[1], local[2]))
        elif model in subckts:
            inner_ports = subckts[model][0]
            if len(inner_ports) != len(local):
                raise NetlistError(f"{name} in {top} has {len(local)} nodes, {model} has {len(inner_ports)} ports")
            # a net inside a subcell is named as the extraction names it, cell_net
            devices += flatten(subckts, model, f"{path}{name}.", f"{prefix}{name}_", dict(zip(inner_ports, local)))
    return devices


def cell_devices(text, cell):
    subckts = read_subckts(text)
    cell = cell.lower()
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    ports = subckts[cell][0]
    return flatten(subckts, cell, "", "", {port: port for port in ports})


def between(devices, model, gate, one, other):
    # devices with this gate whose channel joins the two nets, either way round
    found = []
    for device in devices:
        if device.model != model or device.gate != gate:
            continue
        if (device.drain, device.source) == (one, other):
            found.append((device, 1))
        elif (device.drain, device.source) == (other, one):
            found.append((device, -1))
    return found


def current_expression(instance, found):
    # ids keeps one sign whichever way round a device is drawn, and these devices
    # never reverse, so each term is taken by magnitude
    if not found:
        raise NetlistError("no device matches")
    probes = [f"@n.{instance}.{device.path}.n{device.model}[ids]" for device, _ in found]
    return " + ".join(f"abs({probe})" for probe in probes), probes
