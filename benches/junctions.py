#!/usr/bin/env python3
"""Junctions of the reference, listed from the netlist that a run simulates."""

import argparse
import dataclasses
import os
import pathlib
import re
import sys

GROUND = {"0", "gnd"}

# kit devices with no junction to their own terminals
NO_JUNCTION = re.compile(r"sky130_fd_pr__(cap_mim|res_\w*_po)")


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Junction:
    anode: str
    cathode: str
    device: str
    layer: str

    @property
    def name(self):
        return f"{self.anode} to {self.cathode} ({self.layer} junction of {self.device})"


@dataclasses.dataclass
class Subcircuit:
    ports: list
    cards: list = dataclasses.field(default_factory=list)


def logical_lines(path, seen=None):
    """Lines of a deck and of the files that it includes, joined and lower case, less its title, comments,
    control sections and the kit's model files."""
    path = pathlib.Path(path)
    title = seen is None
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    joined = []
    for raw in path.read_text(errors="replace").split("\n")[1 if title else 0:]:
        line = re.sub(r"(\s\$\s|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    control = False
    for line in joined:
        lower = line.lower()
        first = lower.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first.startswith(".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            if not kit_file(name):
                yield from logical_lines(path.parent / name, seen)
        else:
            yield re.sub(r"\s*=\s*", "=", lower)


def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    return "libs.tech" in name or bool(root) and os.path.abspath(name).startswith(os.path.abspath(root) + os.sep)


def read_netlist(path):
    """The top-level cards and the subcircuits of a deck."""
    top, subcircuits, inside = [], {}, None
    for line in logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            if inside is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside .subckt {inside}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            inside = words[1]
            subcircuits[inside] = Subcircuit(ports)
        elif words[0] == ".ends":
            if inside is None:
                raise NetlistError(f"{path}: .ends outside any .subckt")
            inside = None
        elif words[0] == ".global":
            raise NetlistError(f"{path}: .global is not handled by the junction list")
        elif not words[0].startswith("."):
            (top if inside is None else subcircuits[inside].cards).append(words)
    if inside is not None:
        raise NetlistError(f"{path}: .subckt {inside} has no .ends")
    return top, subcircuits


def device_junctions(kind, nodes, device):
    """(anode, cathode, layer) of each junction of one kit device."""
    if "pfet" in kind:
        drain, _, source, body = nodes[:4]

        # p+ diffusions against their n-well, and the n-well against the grounded substrate
        return [(drain, body, "p+"), (source, body, "p+"), ("0", body, "n-well")]
    if "nfet" in kind:
        drain, _, source, body = nodes[:4]
        return [(body, drain, "n+"), (body, source, "n+")]
    if "pnp" in kind:
        # the emitter-base junction carries VEB, forward by design, so only the well against the
        # substrate (base against collector) counts
        collector, base = nodes[:2]
        return [(collector, base, "n-well")]
    if "diode" in kind:
        return [(nodes[0], nodes[1], "diode")]
    if NO_JUNCTION.match(kind):
        return []
    raise NetlistError(f"{device}: device {kind} has junctions that the list does not know")


def junctions(path):
    """Every distinct junction of the deck's circuit, by flattened node names as ngspice saves them."""
    cards, subcircuits = read_netlist(path)
    found = {}

    def expand(cards, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"{prefix}: subcircuits nest more than 20 deep")

        def node(name):
            if name in GROUND:
                return "0"
            return mapping.get(name, f"{prefix}{name}")

        for words in cards:
            letter = words[0][0]
            plain = [word for word in words if "=" not in word and word != "params:"]
            device = prefix + words[0]
            if letter == "x":
                kind, nodes = plain[-1], plain[1:-1]
                if kind in subcircuits:
                    inner = subcircuits[kind]
                    if len(nodes) != len(inner.ports):
                        raise NetlistError(f"{device}: {len(nodes)} nodes for the {len(inner.ports)} ports of {kind}")
                    ports = {port: node(outer) for port, outer in zip(inner.ports, nodes)}
                    expand(inner.cards, device + ".", ports, depth + 1)
                    continue
                if not kind.startswith("sky130_fd_pr__"):
                    raise NetlistError(f"{device}: no subcircuit {kind}")
            elif letter == "m":
                kind, nodes = plain[5], plain[1:5]
            elif letter == "d":
                kind, nodes = plain[3], plain[1:3]
            elif letter == "q":
                kind, nodes = plain[-1], plain[1:4]
            else:
                continue
            for anode, cathode, layer in device_junctions(kind, nodes, device):
                anode, cathode = node(anode), node(cathode)
                if anode != cathode:
                    found.setdefault((anode, cathode), Junction(anode, cathode, device, layer))

    expand(cards, "", {}, 0)
    if not found:
        raise NetlistError(f"{path}: no junction found")
    return list(found.values())


def vector(node):
    return "0" if node == "0" else f"v({node})"


def saved_nodes(listed):
    return sorted({node for junction in listed for node in (junction.anode, junction.cathode)} - {"0"})


def write_list(listed, path):
    lines = [f"{index} {junction.anode} {junction.cathode} {junction.device} {junction.layer}"
             for index, junction in enumerate(listed)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_list(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no junction list")
    listed = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0] != str(len(listed)):
            raise NetlistError(f"{path}:{number}: not a junction line")
        listed.append(Junction(*fields[1:]))
    return listed


def write_scripts(listed, folder):
    """The list, and two ngspice scripts for the deck: junction_nodes.ngs, sourced before the analysis, sets
    junction_nodes to the node voltages to save, and junction_max.ngs, sourced after it, reduces them to
    junction_max and junction_index, the largest forward voltage at each time point and its junction."""
    folder = pathlib.Path(folder)
    names = " ".join(vector(node) for node in saved_nodes(listed))
    (folder / "junction_nodes.ngs").write_text(f"*ng_script\n.control\nset junction_nodes = ( {names} )\n.endc\n")

    first, *others = listed
    lines = [f"let junction_max = {vector(first.anode)} - {vector(first.cathode)}", "let junction_index = 0 * junction_max"]
    for index, junction in enumerate(others, start=1):
        lines += [
            f"let junction_next = {vector(junction.anode)} - {vector(junction.cathode)}",
            "let junction_above = junction_next gt junction_max",
            "let junction_max = junction_max + junction_above * (junction_next - junction_max)",
            f"let junction_index = junction_index + junction_above * ({index} - junction_index)",
        ]
    (folder / "junction_max.ngs").write_text("*ng_script\n.control\n" + "\n".join(lines) + "\n.endc\n")
    write_list(listed, folder / "junctions.list")


def find_node(listed, scope, local):
    """The one junction node inside scope whose own name is local, whether the scope below it was kept as
    subcircuits (xdut.xcore.xdup.s4) or flattened by extraction (xdut.xcore.xdup_s4)."""
    pattern = re.compile(rf"{re.escape(scope)}\.(.*[._])?{re.escape(local)}")
    found = [node for node in saved_nodes(listed) if pattern.fullmatch(node)]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} nodes named {local} inside {scope}: {' '.join(found) or 'none'}")
    return found[0]


def write_aliases(listed, aliases, folder):
    """alias_nodes.ngs, sourced before the analysis, sets alias_nodes to the voltages to save, and
    alias_let.ngs, sourced after it, gives each of them its alias as a vector name."""
    nodes = {name: find_node(listed, *place.split(":", 1)) for name, place in aliases}
    names = " ".join(vector(node) for node in nodes.values())
    folder = pathlib.Path(folder)
    (folder / "alias_nodes.ngs").write_text(f"*ng_script\n.control\nset alias_nodes = ( {names} )\n.endc\n")
    lets = "\n".join(f"let {name} = {vector(node)}" for name, node in nodes.items())
    (folder / "alias_let.ngs").write_text(f"*ng_script\n.control\n{lets}\n.endc\n")


def alias(text):
    name, _, place = text.partition("=")
    if not re.fullmatch(r"[a-z]\w*", name) or not re.fullmatch(r"[\w.]+:\w+", place):
        raise argparse.ArgumentTypeError(f"{text}: not NAME=SCOPE:NODE")
    return name, place.lower()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the deck as simulated, with its includes")
    parser.add_argument("--folder", default=".", help="where the scripts and the list go")
    parser.add_argument("--alias", type=alias, action="append", default=[],
                        help="NAME=SCOPE:NODE, a junction node to save under a name that extraction does not change")
    arguments = parser.parse_args(argv)
    try:
        listed = junctions(arguments.deck)
        write_scripts(listed, arguments.folder)
        if arguments.alias:
            write_aliases(listed, arguments.alias, arguments.folder)
    except NetlistError as error:
        # ngspice ignores a failed shell command, but signoff voids a run whose log has an error line
        print(f"Error: junction list: {error}")
        return 1
    print(f"junction list: {len(listed)} junctions on {len(saved_nodes(listed))} nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
