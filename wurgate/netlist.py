# ----------------------------------------------------------------------------
# netlist.py  SPICE deck reader and subcircuit flattener
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

GROUND = ("0", "gnd")
MAX_INCLUDE_DEPTH = 32
MAX_HIERARCHY_DEPTH = 64


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    instances: list = field(default_factory=list)
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    top: Subckt
    subckts: dict
    globals: set


@dataclass
class Leaf:
    name: str
    cell: str
    nodes: list
    params: dict


# ============================================================================
# Lines
# ============================================================================

def kit_roots():
    root = os.environ.get("PDK_ROOT")
    return [Path(root).resolve()] if root else []


def is_kit_file(path):
    """Kit model libraries are never read, only the project's own cells."""
    path = Path(path)
    if not path.is_absolute():
        return False
    if "libs.tech" in path.parts:
        return True
    resolved = path.resolve()
    return any(resolved == root or root in resolved.parents for root in kit_roots())


def _strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = text.split(";", 1)[0]
    text = re.split(r"\s\$\s", text, maxsplit=1)[0]
    return text.rstrip()


def _resolve(name, including_file, search):
    candidate = Path(name)
    if candidate.is_absolute():
        return candidate if candidate.is_file() else None
    for folder in [Path(including_file).parent, *search]:
        if (Path(folder) / candidate).is_file():
            return Path(folder) / candidate
    return None


def read_lines(path, search=(), depth=0, title=True):
    """Logical lines of a deck with includes expanded, as (file, line, text)."""
    path = Path(path)
    if depth > MAX_INCLUDE_DEPTH:
        raise NetlistError(f"{path}: includes nested deeper than {MAX_INCLUDE_DEPTH}")
    try:
        raw = path.read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None

    # join continuations
    logical = []
    for number, text in enumerate(raw, 1):
        if title and number == 1:
            continue
        text = _strip_comment(text)
        if not text.strip():
            continue
        if text.lstrip().startswith("+"):
            if not logical:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            file, first, joined = logical[-1]
            logical[-1] = (file, first, joined + " " + text.lstrip()[1:])
        else:
            logical.append((str(path), number, text.strip()))

    # expand includes, drop control blocks
    lines = []
    in_control = False
    for file, number, text in logical:
        word = text.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".end":
            break
        if word in (".include", ".inc", ".lib"):
            parts = text.split(None, 1)
            if len(parts) < 2:
                raise NetlistError(f"{file}:{number}: {word} without a file")
            target = parts[1].strip()
            if word == ".lib":
                target = target.rsplit(None, 1)[0] if len(target.split()) > 1 else target
            target = target.strip("'\"")
            if is_kit_file(target):
                continue
            if word == ".lib":
                raise NetlistError(f"{file}:{number}: .lib outside the kit is not supported")
            found = _resolve(target, file, search)
            if found is None:
                raise NetlistError(f"{file}:{number}: include {target} not found")
            lines.extend(read_lines(found, search, depth + 1, title=False))
            continue
        lines.append((file, number, text))
    return lines


# ============================================================================
# Cards
# ============================================================================

def tokenize(text):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens, current, depth, quote = [], "", 0, None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def _split_params(tokens):
    positional, params = [], {}
    for token in tokens:
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"node or name {token!r} after parameters")
        else:
            positional.append(token.lower())
    return positional, params


def parse(lines):
    top = Subckt("", [], {})
    subckts = {}
    globals_ = set()
    stack = [top]

    for file, number, text in lines:
        where = f"{file}:{number}"
        tokens = tokenize(text)
        word = tokens[0].lower()
        try:
            if word == ".subckt":
                positional, params = _split_params(tokens[1:])
                if not positional:
                    raise NetlistError(".subckt without a name")
                name = positional[0]
                if name in subckts:
                    raise NetlistError(f"subcircuit {name} defined twice")
                cell = Subckt(name, positional[1:], params)
                subckts[name] = cell
                stack.append(cell)
            elif word == ".ends":
                if len(stack) == 1:
                    raise NetlistError(".ends without .subckt")
                stack.pop()
            elif word == ".global":
                globals_.update(token.lower() for token in tokens[1:])
            elif word.startswith("."):
                continue
            elif word.startswith("x"):
                positional, params = _split_params(tokens[1:])
                if len(positional) < 2:
                    raise NetlistError(f"instance {tokens[0]} has no nodes")
                stack[-1].instances.append(
                    Instance(word, positional[:-1], positional[-1], params))
            else:
                nodes = [token.lower() for token in tokens[1:] if "=" not in token]
                params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
                stack[-1].elements.append(Instance(word, nodes, "", params))
        except NetlistError as error:
            raise NetlistError(f"{where}: {error}") from None

    if len(stack) > 1:
        raise NetlistError(f"subcircuit {stack[-1].name} has no .ends")
    return Netlist(top, subckts, globals_)


def load(path, search=()):
    return parse(read_lines(path, search))


# ============================================================================
# Flattening
# ============================================================================

def flatten(netlist, cells):
    """Every instance of the given leaf cells, with nodes as ngspice names them."""
    cells = {cell.lower() for cell in cells}
    leaves = []

    def walk(subckt, prefix, mapping, depth):
        if depth > MAX_HIERARCHY_DEPTH:
            raise NetlistError(f"hierarchy deeper than {MAX_HIERARCHY_DEPTH} at {prefix}")

        def net(node):
            if node in GROUND:
                return "0"
            if node in netlist.globals:
                return node
            if node in mapping:
                return mapping[node]
            return f"{prefix}.{node}" if prefix else node

        for instance in subckt.instances:
            name = f"{prefix}.{instance.name}" if prefix else instance.name
            nodes = [net(node) for node in instance.nodes]
            if instance.cell in cells:
                leaves.append(Leaf(name, instance.cell, nodes, instance.params))
            elif instance.cell in netlist.subckts:
                child = netlist.subckts[instance.cell]
                if len(nodes) != len(child.ports):
                    raise NetlistError(f"{name}: {len(nodes)} nodes for the "
                                       f"{len(child.ports)} ports of {child.name}")
                walk(child, name, dict(zip(child.ports, nodes)), depth + 1)

    walk(netlist.top, "", {}, 0)
    return leaves
