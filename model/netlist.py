"""Netlist helpers"""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class NetlistError(ValueError):
    """A netlist that lacks what a deck needs."""


def subckt_ports(path, name):
    """Port names of a subcircuit, from its .subckt line and the lines that continue it."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise NetlistError(f"{path} holds no subcircuit {name}")


def cell_ports(cell):
    """Port names of one of the project's cells, as the run's netlist holds it, else as its file does."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and Path(netlist).exists():
        try:
            return subckt_ports(netlist, cell)
        except NetlistError:
            pass
    return subckt_ports(ROOT / "spice" / f"{cell}.spice", cell)


def instance(label, cell, nets=None):
    """An instance of one of the project's cells by its port names, each renamed through nets."""
    nets = nets or {}
    ports = cell_ports(cell)
    return f"{label} " + " ".join(nets.get(port, "0" if port == "vss" else port) for port in ports) + f" {cell}"


def bits_of(cell, name):
    """How many single-bit ports name0, name1, ... the cell has."""
    return sum(1 for port in cell_ports(cell) if re.fullmatch(rf"{name}\d+", port))


def top_body(skipped):
    """The analog top's lines without the instances in skipped, as a deck's own lines on ground.

    Capacitors and resistors on nets that no kept instance reaches are dropped too.
    """
    lines, inside, header = [], False, False
    for line in (ROOT / "spice/lobbyclock.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "lobbyclock":
            inside, header = True, True
            continue
        if header and line.startswith("+"):
            continue
        header = False
        if not inside:
            continue
        if words and words[0].lower() == ".ends":
            break
        lines.append(re.sub(r"\bvss\b", "0", line))
    kept, nets = [], set()
    for line in lines:
        words = line.split(";")[0].split()
        if words and words[0][0].lower() == "x" and words[0].lower() not in skipped:
            kept.append(line)
            nets.update(words[1:-1])
    body = []
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            body.append(line)
        elif words[0][0].lower() == "x":
            if words[0].lower() not in skipped:
                body.append(line)
        elif all(net == "0" or net in nets for net in words[1:3]):
            body.append(line)
    names = [line.split()[0].lower() for line in kept]
    return "\n".join(body), names
