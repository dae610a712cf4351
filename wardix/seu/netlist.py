"""Extracted cells read as flat device lists, and copies of them with their nets renamed."""

import re
from dataclasses import dataclass
from pathlib import Path

from wardix.characterise.bench import NetlistError

SUPPLIES = {"vdd", "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# terminals before the value or model, for each device letter
NODE_COUNT = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}


@dataclass
class Device:
    name: str
    nodes: list
    rest: list


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    def nets(self):
        """Every net on a device, ports included, in lower case."""
        found = []
        for device in self.devices:
            for node in device.nodes:
                if node.lower() not in found:
                    found.append(node.lower())
        return found

    def signal_nets(self):
        return [net for net in self.nets() if net not in SUPPLIES and net != "0"]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    words = line.split()
    letter = words[0][0].lower()
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2 or any("=" in word for word in words[1:len(plain) + 1]):
            raise NetlistError(f"unreadable instance line: {line[:80]}")
        return Device(words[0], plain[:-1], words[len(plain):])
    if letter in NODE_COUNT:
        count = NODE_COUNT[letter]
        if len(words) < count + 2:
            raise NetlistError(f"unreadable device line: {line[:80]}")
        return Device(words[0], words[1:count + 1], words[count + 1:])
    raise NetlistError(f"device kind '{words[0][0]}' is not known to the strike bench: {line[:80]}")


def read_subckt(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{cell}: no netlist at {path}")
    return parse_subckt(path.read_text(), cell, str(path))


def parse_subckt(text, cell, where="netlist"):
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    if start is None:
        raise NetlistError(f"{where} has no .subckt {cell}")
    ports = lines[start].split()[2:]
    devices = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.startswith("."):
            raise NetlistError(f"{where}: '{line.split()[0]}' inside .subckt {cell}")
        devices.append(parse_device(line))
    else:
        raise NetlistError(f"{where}: .subckt {cell} has no .ends")
    if not devices:
        raise NetlistError(f"{where}: .subckt {cell} holds no devices")
    return Subckt(cell, ports, devices)


def node_name(net, suffix):
    clean = re.sub(r"[^a-z0-9_]", "_", net.lower())
    return f"{clean}_{suffix}"


def flatten(subckt, suffix, connections):
    """Device lines of one copy: ports go where connections say, every other net gets the suffix."""
    lower = {port.lower(): node for port, node in connections.items()}
    missing = [port for port in subckt.ports if port.lower() not in lower]
    if missing:
        raise NetlistError(f"{subckt.name}: no connection for port {', '.join(missing)}")
    names = {}
    for net in subckt.nets():
        node = lower[net] if net in lower else node_name(net, suffix)
        if node in names.values() and net not in lower:
            raise NetlistError(f"{subckt.name}: nets clash after renaming ({node})")
        names[net] = node
    lines = []
    for device in subckt.devices:
        nodes = [names[node.lower()] for node in device.nodes]
        lines.append(" ".join([f"{device.name}_{suffix}", *nodes, *device.rest]))
    return lines


def kit_subckts(pdk_root, names):
    """The kit's own schematic of some cells, as text to include."""
    path = Path(pdk_root) / KIT_SPICE
    if not path.is_file():
        raise NetlistError(f"no kit cell netlist at {path}")
    text = path.read_text()
    found = []
    for name in names:
        block = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.I | re.M | re.S)
        if not block:
            raise NetlistError(f"{path} has no .subckt {name}")
        found.append(block.group(0))
    return "\n".join(found) + "\n"
