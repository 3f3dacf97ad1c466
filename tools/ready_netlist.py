"""Types out xo_ready's final netlist from the flow as the kit's standard cells in SPICE."""

import argparse
import re
import sys
from pathlib import Path

PORTS = ["vdd", "vss", "en", "amp_ok", "clk_raw", "ready", "clk", "slicer_on", "slicer_run"]
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PHYSICAL = re.compile(r"__(fill|tap|decap)")
COUNT_GATE = "count_gate"
SEQUENTIAL = re.compile(r"^\s*(ff|latch|statetable)\s*\(|clock_gating_integrated_cell", re.M)
PREFIX = "sky130_fd_sc_hd__"

IDLE_REASON = (
    "the counter wraps to 0 on the edge that raises ready, and its clock gate stays shut while "
    "ready is high, so its flops and the logic fed only by them are left out and each net from "
    "them into the kept cells is tied to the level it holds then"
)


class NetlistError(Exception):
    pass


class Cell:
    def __init__(self, master, name, pins):
        self.master = master
        self.name = name
        self.pins = pins


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    pattern = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bhd][0-9a-fA-FxXzZ]+|\d+|[().,;=\[\]:]")
    position = 0
    for match in pattern.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unexpected text {text[position:match.start()].strip()[:40]!r}")
        position = match.end()
        yield match.group(0)
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()[:40]!r}")


def plain(name):
    return name[1:] if name.startswith("\\") else name


def read_verilog(path):
    """Ports, cells and assigns of a flat structural netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    words = list(tokens(path.read_text()))
    if words[:1] != ["module"] or "endmodule" not in words:
        raise NetlistError(f"{path} holds no module")
    index = words.index(";") + 1
    ports, cells, assigns = {}, [], []
    while words[index] != "endmodule":
        word = words[index]
        end = words.index(";", index)
        statement = words[index:end]
        if word in ("input", "output", "inout", "wire"):
            if "[" in statement:
                raise NetlistError(f"bus declaration {' '.join(statement)}")
            if word != "wire":
                for name in statement[1:]:
                    if name != ",":
                        ports[plain(name)] = word
        elif word == "assign":
            if len(statement) != 4 or statement[2] != "=":
                raise NetlistError(f"assign {' '.join(statement)}")
            assigns.append((plain(statement[1]), plain(statement[3])))
        else:
            if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
                raise NetlistError(f"statement {' '.join(statement[:6])}")
            pins = {}
            body = statement[3:-1]
            position = 0
            while position < len(body):
                if body[position] == ",":
                    position += 1
                    continue
                if body[position] != "." or body[position + 2] != "(":
                    raise NetlistError(f"connection in {plain(statement[1])}")
                pin = body[position + 1]
                if body[position + 3] == ")":
                    position += 4
                    continue
                if body[position + 4] != ")":
                    raise NetlistError(f"connection {pin} of {plain(statement[1])}")
                pins[pin] = plain(body[position + 3])
                position += 5
            cells.append(Cell(word, plain(statement[1]), pins))
        index = end + 1
    return ports, cells, assigns


def read_subckts(path):
    """Port order of every subcircuit in the kit's SPICE."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no SPICE library {path}")
    orders = {}
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()
            following = number + 1
            while following < len(lines) and lines[following].startswith("+"):
                words += lines[following][1:].split()
                following += 1
            orders[words[1]] = words[2:]
    return orders


def _block(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise NetlistError("unbalanced Liberty group")


def read_liberty(path, masters):
    """Pin directions and functions of the given cells, and whether each stores state."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no Liberty {path}")
    text = path.read_text()
    cells = {}
    for master in masters:
        found = re.search(rf'cell\s*\(\s*"?{re.escape(master)}"?\s*\)', text)
        if not found:
            raise NetlistError(f"{master} is not in {path.name}")
        block = _block(text, found.start())
        pins = {}
        for pin in re.finditer(r'\n\s*pin\s*\(\s*"?(\w+)"?\s*\)', block):
            body = _block(block, pin.start())
            direction = re.search(r"direction\s*:\s*\"?(\w+)", body)
            function = re.search(r'function\s*:\s*"([^"]*)"', body)
            pins[pin.group(1)] = (direction.group(1) if direction else None,
                                  function.group(1) if function else None)
        cells[master] = {"pins": pins, "sequential": bool(SEQUENTIAL.search(block))}
    return cells


def evaluate(function, values):
    """A Liberty function of 0/1 inputs (operators ! & | ^ and parentheses)."""
    expression = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: f"_[{m.group(1)!r}]", function)
    expression = expression.replace("!", "1-")
    if re.search(r"[^_\[\]'\w\s()&|^\-1]", expression):
        raise NetlistError(f"unreadable function {function!r}")
    try:
        return int(eval(expression, {"__builtins__": {}}, {"_": values})) & 1
    except KeyError as error:
        raise NetlistError(f"function {function!r} lacks input {error}") from None


class Design:
    def __init__(self, netlist, spice, liberty):
        ports, cells, assigns = read_verilog(netlist)
        if sorted(ports) != sorted(p for p in PORTS if p not in ("vdd", "vss")):
            raise NetlistError(f"ports {sorted(ports)} are not xo_ready's")
        self.dropped = [cell for cell in cells if PHYSICAL.search(cell.master)]
        self.cells = [cell for cell in cells if not PHYSICAL.search(cell.master)]
        self.orders = read_subckts(spice)
        masters = sorted({cell.master for cell in self.cells})
        missing = [master for master in masters if master not in self.orders]
        if missing:
            raise NetlistError(f"no SPICE for {', '.join(missing)}")
        self.library = read_liberty(liberty, masters)

        # assigns join nets, and a port keeps its own name
        self.alias = {}
        for left, right in assigns:
            keep, other = (left, right) if left in ports else (right, left)
            if other in ports:
                raise NetlistError(f"assign joins the ports {left} and {right}")
            self.alias[other] = keep

    def net(self, name):
        seen = set()
        while name in self.alias and name not in seen:
            seen.add(name)
            name = self.alias[name]
        return name

    def direction(self, cell, pin):
        pins = self.library[cell.master]["pins"]
        if pin not in pins or pins[pin][0] is None:
            raise NetlistError(f"{cell.master} has no pin {pin}")
        return pins[pin][0]

    def inputs(self, cell):
        return {pin: self.net(net) for pin, net in cell.pins.items() if self.direction(cell, pin) == "input"}

    def outputs(self, cell):
        return {pin: self.net(net) for pin, net in cell.pins.items() if self.direction(cell, pin) != "input"}

    def idle(self):
        """Cells that hold still while ready is high, and the level of each net they drive."""
        gates = [cell for cell in self.cells if cell.name == COUNT_GATE]
        if len(gates) != 1:
            raise NetlistError(f"the netlist has no single {COUNT_GATE}")
        levels = {self.net(gates[0].pins["GCLK"]): 0}
        for cell in self.cells:
            if cell.master.startswith(PREFIX + "conb_"):
                for pin, net in self.outputs(cell).items():
                    levels[net] = 1 if pin == "HI" else 0
        constants = set(levels) - {self.net(gates[0].pins["GCLK"])}

        idle = []
        changed = True
        while changed:
            changed = False
            for cell in self.cells:
                if cell in idle or cell.name == COUNT_GATE or cell.master.startswith(PREFIX + "conb_"):
                    continue
                entry = self.library[cell.master]
                inputs = self.inputs(cell)
                if entry["sequential"]:
                    clocks = [net for pin, net in inputs.items() if pin in ("CLK", "CLK_N", "GATE")]
                    if not clocks or not all(net in levels and net not in constants for net in clocks):
                        continue
                    if not cell.name.startswith("count"):
                        raise NetlistError(f"{cell.name} is clocked by the counter's gate but is not the counter")
                    for pin, net in self.outputs(cell).items():
                        levels[net] = 1 if pin.endswith("_N") else 0
                elif all(net in levels for net in inputs.values()):
                    values = {pin: levels[net] for pin, net in inputs.items()}
                    for pin, net in self.outputs(cell).items():
                        function = entry["pins"][pin][1]
                        if function is None:
                            raise NetlistError(f"{cell.master} pin {pin} has no function")
                        levels[net] = evaluate(function, values)
                else:
                    continue
                idle.append(cell)
                changed = True
        if not any(self.library[cell.master]["sequential"] for cell in idle):
            raise NetlistError(f"no flop is clocked by {COUNT_GATE}")
        return idle, levels

    def subckt(self, name, cells, ties):
        lines = [f".subckt {name} {' '.join(PORTS)}"]
        used = set()
        for cell in sorted(cells, key=lambda c: c.name):
            instance = "x" + node(re.sub(r"\$_[A-Z0-9_]*_$", "", cell.name))
            if instance in used:
                raise NetlistError(f"two cells are named {instance}")
            used.add(instance)
            nodes = []
            for port in self.orders[cell.master]:
                if port in POWER:
                    nodes.append(POWER[port])
                elif port in cell.pins:
                    net = self.net(cell.pins[port])
                    nodes.append(ties.get(net, node(net)))
                else:
                    nodes.append(f"{instance}_{port.lower()}_open")
            lines.append(f"{instance} {' '.join(nodes)} {cell.master}")
        lines.append(".ends")
        return lines


def node(name):
    name = name.replace("[", "_").replace("]", "")
    return re.sub(r"\W", "_", name)


def write(design, out, source):
    idle, levels = design.idle()
    kept = [cell for cell in design.cells if cell not in idle]
    read = {net for cell in kept for net in design.inputs(cell).values()}
    driven = {net for cell in idle for net in design.outputs(cell).values()}
    ties = {net: ("vdd" if levels[net] else "vss") for net in read & driven}
    for cell in idle:
        if any(net in PORTS for net in design.outputs(cell).values()):
            raise NetlistError(f"the idle cell {cell.name} drives a port")

    text = [
        f"* generated by tools/ready_netlist.py from the flow's final netlist ({source}), do not edit",
        "* the kit's sky130_fd_sc_hd cells, whose SPICE the deck includes",
        "",
        "* every cell of the final netlist",
    ]
    text += design.subckt("xo_ready", design.cells, {})
    text += [
        "",
        "* only the cells that switch while ready is high: " + IDLE_REASON,
        "* tied: " + ", ".join(f"{node(net)} to {level}" for net, level in sorted(ties.items())),
    ]
    text += design.subckt("xo_ready_run", kept, ties)
    Path(out).write_text("\n".join(text) + "\n")

    print(f"xo_ready: {len(design.cells)} cells ({len(design.dropped)} fill, tap and decap cells dropped)")
    print(f"xo_ready_run: {len(kept)} cells, {len(idle)} left out because {IDLE_REASON}")
    for net, level in sorted(ties.items()):
        print(f"  {node(net)} tied to {level}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("spice")
    parser.add_argument("liberty")
    parser.add_argument("out")
    parser.add_argument("--source", default=None, help="the netlist's name in the header")
    arguments = parser.parse_args()
    design = Design(arguments.netlist, arguments.spice, arguments.liberty)
    write(design, arguments.out, arguments.source or arguments.netlist)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"ready_netlist: {error}")
