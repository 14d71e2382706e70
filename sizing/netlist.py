import os
from dataclasses import dataclass
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
GROUND = "0"


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    cell: str
    parameters: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: list


@dataclass(frozen=True)
class Transistor:
    path: str
    flavour: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float

    @property
    def leaf(self):
        return self.path.rsplit(".", 1)[-1]

    def probe(self, parameter):
        return f"@m.{self.path}.m{KIT_PREFIX}{self.flavour}[{parameter}]"

    @property
    def polarity(self):
        return -1 if self.flavour.startswith("pfet") else 1


@dataclass
class Group:
    name: str
    flavour: str
    width: float
    length: float
    stacks: list

    @property
    def parallel(self):
        return len(self.stacks)

    @property
    def segments(self):
        return len(self.stacks[0])

    @property
    def transistors(self):
        return [transistor for stack in self.stacks for transistor in stack]

    def position(self, index):
        return [stack[index] for stack in self.stacks]


# reading

def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((f"{source}:{number}", line))
    return lines


def parse_element(where, line):
    fields = line.split()
    positional = []
    parameters = {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: cannot read parameter {field!r}")
            try:
                parameters[key.lower()] = float(value)
            except ValueError:
                raise NetlistError(f"{where}: parameter {field!r} is not a number") from None
        elif parameters:
            raise NetlistError(f"{where}: node or cell {field!r} after a parameter")
        else:
            positional.append(field.lower())
    if len(positional) < 3:
        raise NetlistError(f"{where}: too few fields in {line!r}")
    return Element(positional[0], tuple(positional[1:-1]), positional[-1], parameters, where)


def read_library(path, library=None, seen=None):
    path = Path(path).resolve()
    library = {} if library is None else library
    seen = set() if seen is None else seen
    if path in seen:
        return library
    seen.add(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")

    current = None
    for where, line in logical_lines(path.read_text(), path.name):
        word = line.split()[0].lower()
        if word == ".include":
            target = line.split(None, 1)[1].strip().strip("\"'")
            read_library(path.parent / os.path.expanduser(target), library, seen)
        elif word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            fields = line.split()[1:]
            if not fields or any("=" in field for field in fields):
                raise NetlistError(f"{where}: expected a name and ports only in {line!r}")
            current = Subcircuit(fields[0].lower(), tuple(field.lower() for field in fields[1:]), [])
            if current.name in library:
                raise NetlistError(f"{where}: subcircuit {current.name} defined twice")
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            library[current.name] = current
            current = None
        elif word == ".end":
            break
        elif current is not None and word[0] == "x":
            current.elements.append(parse_element(where, line))
        elif current is not None and word[0] == "c":
            if len(line.split()) != 4:
                raise NetlistError(f"{where}: expected a capacitor with two nodes and a value")
        else:
            raise NetlistError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise NetlistError(f"{path.name}: subcircuit {current.name} has no .ends")
    return library


# flattening

def kit_transistor(element, path, nodes):
    flavour = element.cell[len(KIT_PREFIX):]
    if flavour not in FLAVOURS:
        raise NetlistError(f"{element.where}: {element.cell} is not one of the core's kit devices")
    if len(nodes) != 4:
        raise NetlistError(f"{element.where}: a kit transistor needs drain, gate, source and bulk")
    if "m" in element.parameters or "mult" in element.parameters:
        raise NetlistError(f"{element.where}: m or mult on {element.name}, repeat the instance instead")
    missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in element.parameters]
    if missing:
        raise NetlistError(f"{element.where}: {element.name} has no {', '.join(missing)}")
    return Transistor(path, flavour, *nodes, element.parameters["w"], element.parameters["l"])


def flatten(elements, library, prefix="", mapping=None, depth=0):
    if depth > 20:
        raise NetlistError("subcircuits nest more than 20 deep")
    mapping = {} if mapping is None else mapping
    result = []
    for element in elements:
        path = f"{prefix}{element.name}"
        nodes = [mapping.get(node, node if not prefix or node == GROUND else f"{prefix}{node}")
                 for node in element.nodes]
        if element.cell.startswith(KIT_PREFIX):
            result.append(kit_transistor(element, path, nodes))
            continue
        if element.cell not in library:
            raise NetlistError(f"{element.where}: unknown subcircuit {element.cell}")
        child = library[element.cell]
        if len(nodes) != len(child.ports):
            raise NetlistError(f"{element.where}: {element.name} has {len(nodes)} nodes, {child.name} has {len(child.ports)} ports")
        if element.parameters:
            raise NetlistError(f"{element.where}: parameters on {element.name} of the project's own {child.name}")
        result += flatten(child.elements, library, f"{path}.", dict(zip(child.ports, nodes)), depth + 1)
    paths = [transistor.path for transistor in result]
    if len(set(paths)) != len(paths):
        raise NetlistError("two transistors share one instance path")
    return result


def read_bench(lines, library):
    elements = [parse_element(f"bench:{number}", line) for number, line in enumerate(lines, start=1)]
    return flatten(elements, library)


# stacks and groups

def stacks(transistors, outside=()):
    # a node joins two segments when it touches exactly two channel ends and nothing else
    touches = {}
    for transistor in transistors:
        for node in (transistor.drain, transistor.source):
            touches.setdefault(node, []).append(transistor)
        for node in (transistor.gate, transistor.bulk):
            touches.setdefault(node, []).append(None)

    def same_kind(first, second):
        return (first.flavour, first.gate, first.bulk, first.width, first.length) == \
               (second.flavour, second.gate, second.bulk, second.width, second.length)

    links = {}
    for node, users in touches.items():
        if node in outside or node == GROUND or len(users) != 2 or None in users:
            continue
        first, second = users
        if first is not second and same_kind(first, second):
            links.setdefault(first.path, []).append((node, second))
            links.setdefault(second.path, []).append((node, first))

    chains = []
    placed = set()
    for transistor in transistors:
        if transistor.path in placed or len(links.get(transistor.path, [])) > 1:
            continue
        chain = [transistor]
        placed.add(transistor.path)
        previous = None
        while True:
            onward = [(node, other) for node, other in links.get(chain[-1].path, []) if node != previous]
            if not onward:
                break
            previous, following = onward[0]
            if following.path in placed:
                raise NetlistError(f"stack through {following.path} closes on itself")
            chain.append(following)
            placed.add(following.path)
        chains.append(chain)
    if len(placed) != len(transistors):
        raise NetlistError("a ring of series transistors has no end")
    return chains


def chain_ends(chain):
    inner = set()
    for first, second in zip(chain, chain[1:]):
        inner |= {first.drain, first.source} & {second.drain, second.source}
    ends = [node for transistor in (chain[0], chain[-1]) for node in (transistor.drain, transistor.source)
            if node not in inner]
    return tuple(sorted(ends)) if len(chain) > 1 else tuple(sorted((chain[0].drain, chain[0].source)))


def oriented(chain):
    # every chain of a group starts at the same end node, so segment k means the same place in each
    if len(chain) == 1:
        return chain
    start = chain_ends(chain)[0]
    return chain if start in (chain[0].drain, chain[0].source) else chain[::-1]


def common_prefix(names):
    prefix = os.path.commonprefix(list(names))
    return prefix.rstrip("_") or names[0]


def group_name(chains):
    leaves = [transistor.leaf for chain in chains for transistor in chain]
    if len(leaves) == 1:
        name = leaves[0]
    else:
        name = common_prefix(leaves)
    return label(name)


def label(name):
    return name[1:].upper() if name.startswith("x") else name.upper()


def groups(transistors, outside=()):
    # parallel chains share flavour, size, gate, bulk and both end nodes
    keyed = {}
    for chain in stacks(transistors, outside):
        first = chain[0]
        key = (first.flavour, first.width, first.length, len(chain), first.gate, first.bulk, chain_ends(chain))
        keyed.setdefault(key, []).append(oriented(chain))

    result = []
    for (flavour, width, length, _, _, _, _), chains in keyed.items():
        result.append(Group(group_name(chains), flavour, width, length, chains))

    # a name found in two blocks is prefixed with each block's instance name (BIAS.MP5 and SOURCE.MP5)
    names = [group.name for group in result]
    for group in result:
        path = group.transistors[0].path
        if names.count(group.name) > 1 and "." in path:
            group.name = f"{label(path.rsplit('.', 2)[-2])}.{group.name}"
    names = [group.name for group in result]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        places = [group.transistors[0].path for group in result if group.name in duplicates]
        raise NetlistError(f"device names {', '.join(duplicates)} stand for more than one group ({', '.join(places)})")
    return result
