import re
from dataclasses import dataclass
from pathlib import Path

from lumen import MeasureError

GROUND = ("0", "gnd")
MAX_DEPTH = 50


@dataclass
class Device:
    path: str       # flat instance name, e.g. xrx.xlna.xq1
    collector: str  # flat node names as in the raw file, "0" for ground
    emitter: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list


# READING

def strip_comment(line):
    line = line.split(";", 1)[0]
    line = re.split(r"(?:^|\s)\$", line, maxsplit=1)[0]
    line = re.split(r"(?:^|\s)//", line, maxsplit=1)[0]
    return line.rstrip()


def joined_lines(path, has_title):
    """Statements of one file with comments removed and '+' lines joined."""
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    text = path.read_text(errors="replace").splitlines()
    if has_title:
        text = text[1:]
    statements = []
    for raw_line in text:
        if raw_line.lstrip().startswith("*"):
            continue
        line = strip_comment(raw_line)
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not statements:
                raise MeasureError(f"{path}: continuation line with nothing to continue")
            statements[-1] += " " + line.lstrip()[1:]
        else:
            statements.append(line.strip())
    return statements


def include_target(statement, path):
    parts = statement.split(None, 1)
    if len(parts) < 2:
        raise MeasureError(f"{path}: '{statement}' names no file")
    name = parts[1].strip().strip("'\"")
    return (path.parent / name).resolve()


def statements(path, is_top=True, depth=0):
    """Every statement of a deck, its .include files read in place."""
    if depth > MAX_DEPTH:
        raise MeasureError(f"{path}: .include nested more than {MAX_DEPTH} deep")
    lines = joined_lines(path, has_title=is_top)
    in_control = False
    for statement in lines:
        keyword = statement.split()[0].lower()
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword == ".end":
            return
        elif keyword in (".include", ".inc"):
            yield from statements(include_target(statement, path), False, depth + 1)
        else:
            yield statement.lower()


# PARSING

def instance_parts(statement):
    tokens = re.sub(r"\s*=\s*", "=", statement).split()
    name = tokens[0]
    fixed = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        fixed.append(token)
    if len(fixed) < 1:
        raise MeasureError(f"instance '{statement}' names no subcircuit")
    return name, fixed[:-1], fixed[-1]


def parse(deck):
    top = Subckt("", [], [])
    subckts = {}
    globals_ = set()
    stack = [top]
    for statement in statements(Path(deck)):
        tokens = re.sub(r"\s*=\s*", "=", statement).split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"{deck}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            cell = Subckt(tokens[1], ports, [])
            subckts[cell.name] = cell
            stack.append(cell)
        elif keyword == ".ends":
            if len(stack) == 1:
                raise MeasureError(f"{deck}: .ends without .subckt")
            stack.pop()
        elif keyword == ".global":
            globals_.update(tokens[1:])
        elif keyword.startswith("x"):
            stack[-1].instances.append(instance_parts(statement))
    if len(stack) > 1:
        raise MeasureError(f"{deck}: .subckt {stack[-1].name} has no .ends")
    return top, subckts, globals_


# FLATTENING

def flatten(cell, prefix, nets, subckts, globals_, devices, model, depth=0):
    if depth > MAX_DEPTH:
        raise MeasureError(f"hierarchy deeper than {MAX_DEPTH} at {prefix}")

    def flat(node):
        if node in GROUND:
            return "0"
        if node in globals_:
            return node
        return nets.get(node, prefix + node)

    for name, nodes, child in cell.instances:
        path = prefix + name
        if child == model:
            if len(nodes) != 4:
                raise MeasureError(f"{path}: {model} takes 4 nodes (c b e bn), found {len(nodes)}")
            devices.append(Device(path, flat(nodes[0]), flat(nodes[2])))
        elif child in subckts:
            ports = subckts[child].ports
            if len(ports) != len(nodes):
                raise MeasureError(f"{path}: {child} has {len(ports)} ports, the instance gives {len(nodes)}")
            child_nets = dict(zip(ports, (flat(node) for node in nodes)))
            flatten(subckts[child], path + ".", child_nets, subckts, globals_, devices, model, depth + 1)


def find_devices(deck, model="npn13g2"):
    """Every instance of subcircuit MODEL below the top level of DECK, with flat node names.

    Subcircuits not defined in the deck or its includes are kit cells and are not entered.
    """
    top, subckts, globals_ = parse(deck)
    devices = []
    flatten(top, "", {}, subckts, globals_, devices, model.lower())
    return devices
