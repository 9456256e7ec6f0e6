"""SPICE netlist reading, flattening and loop breaks."""

import re
from pathlib import Path

from estra.cards import KIT_TERMINALS, PRIMITIVE_TERMINALS, NetlistError, join_cards, tokenize

GLOBAL_NETS = {"0", "gnd"}


def is_mos(element):
    if element.kind == "m":
        return True
    return element.kind == "x" and bool(KIT_TERMINALS[0][0].match(element.subckt))


class Element:
    def __init__(self, tokens, source):
        self.tokens = [token.lower() for token in tokens]
        self.name = self.tokens[0]
        self.kind = self.name[0]
        self.source = source
        self.count = self._node_count()
        if len(self.tokens) < self.count + 1:
            raise NetlistError(f"{source}: '{' '.join(tokens)}' has too few fields")

    def _node_count(self):
        tokens = self.tokens
        if self.kind == "x":
            count = 0
            for token in tokens[1:]:
                if "=" in token or token == "params:":
                    break
                count += 1
            if count < 1:
                raise NetlistError(f"{self.source}: instance '{self.name}' names no subcircuit")
            return count - 1
        if self.kind in "eg" and len(tokens) > 3:
            rest = " ".join(tokens[3:])
            if tokens[3].startswith("poly") or re.search(r"\b(value|vol|cur)=", rest):
                return 2
        if self.kind not in PRIMITIVE_TERMINALS:
            raise NetlistError(f"{self.source}: element '{self.name}' of unsupported kind '{self.kind}'")
        return len(PRIMITIVE_TERMINALS[self.kind])

    @property
    def nodes(self):
        return self.tokens[1:1 + self.count]

    @property
    def subckt(self):
        return self.tokens[1 + self.count] if self.kind == "x" else None

    def set_node(self, index, net):
        self.tokens[1 + index] = net

    def text(self):
        return " ".join(self.tokens)


class Cell:
    def __init__(self, name, ports, header, source):
        self.name = name
        self.ports = ports
        self.header = header
        self.source = source
        self.body = []

    def elements(self):
        return [item for item in self.body if isinstance(item, Element)]

    def element(self, name):
        for item in self.elements():
            if item.name == name.lower():
                return item
        raise NetlistError(f"subcircuit {self.name} has no element '{name}'")

    def nets(self):
        nets = set(self.ports)
        for item in self.elements():
            nets.update(item.nodes)
        return nets

    def copy(self, name):
        cell = Cell(name, list(self.ports), list(self.header), self.source)
        for item in self.body:
            cell.body.append(Element(item.tokens, item.source) if isinstance(item, Element) else item)
        return cell

    def text(self):
        lines = [" ".join([".subckt", self.name] + self.ports + self.header[2 + len(self.ports):])]
        lines += [item.text() if isinstance(item, Element) else item for item in self.body]
        lines.append(".ends")
        return "\n".join(lines)


class Netlist:
    def __init__(self, text, source="netlist", base=None):
        self.order = []
        self.cells = {}
        self.top = []
        self.broken = set()
        self._parse(self._inline(text, source, base or Path.cwd(), 0), source)

    def _inline(self, text, source, base, depth):
        if depth > 8:
            raise NetlistError(f"{source}: includes nested too deep")
        lines = []
        for raw in text.splitlines():
            match = re.match(r"\s*\.inc(lude)?\s+(\S+)", raw, re.IGNORECASE)
            if match:
                path = Path(match.group(2).strip("'\""))
                path = path if path.is_absolute() else base / path
                if not path.is_file():
                    raise NetlistError(f"{source}: included file {path} missing")
                lines.append(self._inline(path.read_text(), str(path), path.parent, depth + 1))
            else:
                lines.append(raw)
        return "\n".join(lines)

    def _parse(self, text, source):
        current = None
        for number, card in join_cards(text, source):
            where = f"{source}:{number}"
            tokens = tokenize(card)
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current.name}, nested definitions are not supported")
                if len(tokens) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                name = tokens[1].lower()
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token.lower() == "params:":
                        break
                    ports.append(token.lower())
                if name in self.cells:
                    raise NetlistError(f"{where}: subcircuit {name} defined twice")
                current = Cell(name, ports, [token.lower() for token in tokens], where)
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends without .subckt")
                self.cells[current.name] = current
                self.order.append(current.name)
                current = None
            elif keyword == ".end":
                continue
            elif current is None:
                self.top.append(card)
            elif keyword.startswith("."):
                current.body.append(card)
            else:
                current.body.append(Element(tokens, where))
        if current is not None:
            raise NetlistError(f"{source}: subcircuit {current.name} has no .ends")
        for cell in self.cells.values():
            for item in cell.elements():
                if item.kind == "x" and item.subckt in self.cells:
                    child = self.cells[item.subckt]
                    if len(item.nodes) != len(child.ports):
                        raise NetlistError(f"{item.source}: {item.name} has {len(item.nodes)} nodes, "
                                           f"{child.name} has {len(child.ports)} ports")

    def text(self):
        parts = list(self.top)
        parts += [self.cells[name].text() for name in self.order]
        return "\n".join(parts) + "\n"

    def terminals(self, element):
        if element.kind != "x":
            return PRIMITIVE_TERMINALS[element.kind][:element.count]
        if element.subckt in self.cells:
            return self.cells[element.subckt].ports
        for pattern, names in KIT_TERMINALS:
            if pattern.match(element.subckt) and len(names) == element.count:
                return names
        return [str(index + 1) for index in range(element.count)]

    def terminal_index(self, element, terminal):
        names = self.terminals(element)
        if terminal in names:
            return names.index(terminal)
        if terminal.isdigit() and 1 <= int(terminal) <= element.count:
            return int(terminal) - 1
        raise NetlistError(f"{element.name} has no terminal '{terminal}' (has {', '.join(names)})")

    def resolve(self, path, top):
        """Cells along an instance path that starts at the top cell's own instance."""
        names = [part.lower() for part in path.split(".") if part]
        if not names:
            raise NetlistError("empty instance path")
        if top.lower() not in self.cells:
            raise NetlistError(f"top subcircuit {top} not in the netlist")
        chain = [self.cells[top.lower()]]
        for name in names[1:]:
            element = chain[-1].element(name)
            if element.kind != "x" or element.subckt not in self.cells:
                raise NetlistError(f"{name} in {chain[-1].name} is not an instance of a netlist subcircuit")
            chain.append(self.cells[element.subckt])
        return names, chain

    def own_cell(self, path, top):
        """A copy of the cell at the path, used by that instance alone."""
        names, chain = self.resolve(path, top)
        parent = chain[0]
        for depth in range(1, len(names)):
            element = parent.element(names[depth])
            unique = f"{chain[depth].name.split('__')[0]}__{'_'.join(names[1:depth + 1])}"
            if element.subckt != unique:
                if unique not in self.cells:
                    self.cells[unique] = self.cells[element.subckt].copy(unique)
                    self.order.insert(self.order.index(element.subckt), unique)
                element.tokens[1 + element.count] = unique
            parent = self.cells[unique]
        return parent

    def flatten(self, path, top):
        """The instance's own cell with every netlist subcircuit below it inlined.

        Inner nets and elements take the instance path joined by underscores (net shunt of
        instance xauxp becomes xauxp_shunt), the names that an extracted flat netlist uses.
        """
        cell = self.own_cell(path, top)
        body = []
        for item in cell.body:
            if isinstance(item, Element) and item.kind == "x" and item.subckt in self.cells:
                body += self._inline_instance(item, item.name, 0)
            else:
                body.append(item)
        cell.body = body
        return cell

    def _inline_instance(self, instance, prefix, depth):
        if depth > 8:
            raise NetlistError(f"{instance.source}: subcircuits nested too deep to flatten")
        child = self.cells[instance.subckt]
        if len(child.header) > 2 + len(child.ports) or any(not isinstance(item, Element) for item in child.body):
            raise NetlistError(f"{child.source}: subcircuit {child.name} has parameters or dot cards, "
                               "so it cannot be flattened")
        mapping = dict(zip(child.ports, instance.nodes))
        elements = []
        for item in child.elements():
            tokens = list(item.tokens)
            tokens[0] = f"{item.kind}{prefix}_{item.name}"
            for index, net in enumerate(item.nodes):
                tokens[1 + index] = mapping.get(net, net if net in GLOBAL_NETS else f"{prefix}_{net}")
            element = Element(tokens, item.source)
            if element.kind == "x" and element.subckt in self.cells:
                elements += self._inline_instance(element, f"{prefix}_{item.name}", depth + 1)
            else:
                elements.append(element)
        return elements

    def gate_loads(self, cell, net):
        """Every MOS gate on the net whose drain and source are both on other nets, as instance:terminal.

        A diode finger can be extracted with its drain on the rail and its source on the net, so
        both diffusions are checked to keep it on the driver side.
        """
        net = net.lower()
        loads = []
        for element in cell.elements():
            if not is_mos(element):
                continue
            drain, gate, source = element.nodes[:3]
            if gate == net and net not in (drain, source):
                loads.append(f"{element.name}:{self.terminals(element)[1]}")
        return loads

    def break_net(self, path, net, loads, tag, top="estra_lpf"):
        """Move the listed load terminals of a net to a new net, and put a probe between."""
        cell = self.own_cell(path, top)
        net = net.lower()
        if net not in cell.nets():
            raise NetlistError(f"net '{net}' not found in {path} ({cell.name})")
        if not loads:
            raise NetlistError(f"no load terminals given for net '{net}' in {path}")
        self._claim(path, net)
        load_net = f"tian_{tag}_b"
        for load in loads:
            if ":" not in load:
                raise NetlistError(f"load '{load}' is not of the form instance:terminal")
            name, terminal = load.lower().split(":", 1)
            element = cell.element(name)
            index = self.terminal_index(element, terminal)
            if element.nodes[index] != net:
                raise NetlistError(f"{load} in {path} is on net '{element.nodes[index]}', not '{net}'")
            element.set_node(index, load_net)
        probe = self._insert_probe(cell, path, net, load_net, tag, load_net)
        probe.loads = [load.lower() for load in loads]
        return probe

    def break_port(self, path, port, tag, top="estra_lpf"):
        """Split an instance's port from the network outside it, and put a probe between."""
        names = [part.lower() for part in path.split(".") if part]
        if len(names) < 2:
            raise NetlistError(f"port break needs an instance below the top, got '{path}'")
        parent_path = ".".join(names[:-1])
        cell = self.own_cell(parent_path, top)
        element = cell.element(names[-1])
        index = self.terminal_index(element, port.lower())
        outside = element.nodes[index]
        driver = f"tian_{tag}_a"
        element.set_node(index, driver)
        return self._insert_probe(cell, parent_path, driver, outside, tag, driver)

    def _claim(self, path, net):
        key = (path.lower(), net.lower())
        if key in self.broken:
            raise NetlistError(f"'{net}' in {path} is already broken by another loop")
        self.broken.add(key)

    def _insert_probe(self, cell, path, driver, load, tag, measured):
        cell.body.append(f"* Tian probe {tag}")
        cell.body.append(Element([f"vtian_{tag}", load, driver, "dc", "0", "ac", "0"], "probe"))
        cell.body.append(Element([f"itian_{tag}", "0", driver, "dc", "0", "ac", "0"], "probe"))
        return Probe(tag, path, driver, load, measured)


class Probe:
    """A probe's sources and the one side whose node is its own, so it can be named from outside."""

    def __init__(self, tag, path, driver, load, measured):
        self.tag = tag
        self.path = path
        self.driver = driver
        self.load = load
        self.measured = measured
        self.loads = []

    @property
    def vsource(self):
        return f"v.{self.path}.vtian_{self.tag}"

    @property
    def isource(self):
        return f"i.{self.path}.itian_{self.tag}"

    def node(self, net):
        return f"{self.path}.{net}"
