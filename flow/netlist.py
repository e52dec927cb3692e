import os
import re
import sys
from pathlib import Path

PORTS = ("clk", "rst_n", "wake", "en", "fire",
         "a_hi_set", "a_hi_clr", "a_lo_set", "a_lo_clr", "b_hi_on", "b_lo_on", "bias_en", "ready", "wake_clear")
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUBCKT = "ps_seq_gates"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
KIT_LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|[(),.;]|\S")


class NetlistError(Exception):
    """A gate-level netlist or kit file that is missing or not understood."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    return path.read_text()


# KIT VIEWS
def kit_ports(text):
    """{cell: [pin, ...]} in the order of the kit's .subckt lines."""
    ports = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()[1:]
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        ports[words[0]] = words[1:]
    return ports


def kit_outputs(text, cells):
    """{cell: {output pin, ...}} from the Liberty view, for the cells given."""
    outputs = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise NetlistError(f"the kit's Liberty has no cell {cell}")
        end = text.find("cell (", start + 1)
        body = text[start:end if end > 0 else len(text)]
        pins = re.findall(r'pin \("(\w+)"\)\s*\{\s*[^{}]*?direction\s*:\s*"?(\w+)', body)
        outputs[cell] = {pin for pin, direction in pins if direction == "output"}
    return outputs


# VERILOG
def statements(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    current = []
    for match in TOKEN.finditer(text):
        token = match.group(0)
        if token == ";":
            yield current
            current = []
        elif token == "endmodule":
            if current:
                raise NetlistError(f"statement not ended before endmodule: {' '.join(current)}")
            yield [token]
        else:
            current.append(token)
    if current:
        raise NetlistError(f"netlist ends inside a statement: {' '.join(current[:8])}")


def connections(tokens):
    """Pin-to-net pairs of '( .PIN(net), ... )'."""
    pairs = {}
    position = 0
    if tokens[:1] != ["("] or tokens[-1:] != [")"]:
        raise NetlistError(f"instance without its connection list: {' '.join(tokens[:8])}")
    body = tokens[1:-1]
    while position < len(body):
        part = body[position:position + 5]
        if len(part) < 5 or part[0] != "." or part[2] != "(" or part[4] != ")":
            raise NetlistError(f"connection not understood: {' '.join(part)}")
        pin, net = part[1], part[3]
        if re.fullmatch(r"\d+'.*", net):
            raise NetlistError(f"pin {pin} tied to the constant {net}")
        if pin in pairs:
            raise NetlistError(f"pin {pin} connected twice")
        pairs[pin] = net
        position += 5
        if position < len(body):
            if body[position] != ",":
                raise NetlistError(f"connection list not understood near {body[position]}")
            position += 1
    return pairs


def parse(text):
    """Return (module name, [port], [(cell, instance, {pin: net})])."""
    module, ports, instances = None, [], []
    for tokens in statements(text):
        if not tokens:
            continue
        head = tokens[0]
        if head == "module":
            module = tokens[1]
            ports = [token for token in tokens[2:] if token not in "(),"]
        elif head in ("input", "output", "wire", "endmodule"):
            continue
        elif head.startswith("sky130_fd_sc_hd__"):
            if len(tokens) < 3:
                raise NetlistError(f"instance not understood: {' '.join(tokens)}")
            instances.append((head, tokens[1], connections(tokens[2:])))
        else:
            raise NetlistError(f"statement not supported: {' '.join(tokens[:8])}")
    if module is None:
        raise NetlistError("no module in the netlist")
    return module, ports, instances


# ROUTED WIRES
def wire_loads(text):
    """{net: capacitance in F} of every *D_NET in a SPEF file, lumped to ground."""
    unit = re.search(r"^\*C_UNIT\s+([0-9.]+)\s+(PF|FF)\s*$", text, re.MULTILINE)
    if not unit:
        raise NetlistError("the SPEF file has no *C_UNIT in PF or FF")
    scale = float(unit.group(1)) * (1e-12 if unit.group(2) == "PF" else 1e-15)
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)\b", text,
                        re.MULTILINE | re.DOTALL)
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", section.group(1), re.MULTILINE)) if section else {}
    loads = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE):
        net = names.get(key[1:], None) if key.startswith("*") else key
        if net is None:
            raise NetlistError(f"the SPEF file names no net {key}")
        try:
            capacitance = float(value) * scale
        except ValueError:
            raise NetlistError(f"net {net}: capacitance {value} is not a number") from None
        if not capacitance >= 0:
            raise NetlistError(f"net {net}: capacitance {value}")
        loads[re.sub(r"\\(.)", r"\1", net)] = capacitance
    if not loads:
        raise NetlistError("the SPEF file has no *D_NET")
    return loads


# SPICE
def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def write(verilog_text, spice_text, liberty_text, spef_text, source):
    module, ports, instances = parse(verilog_text)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports of {module} are {' '.join(ports)}, not {' '.join(PORTS)}")

    cells = sorted({cell for cell, _, _ in instances})
    kit = kit_ports(spice_text)
    missing = [cell for cell in cells if cell not in kit]
    if missing:
        raise NetlistError(f"the kit's SPICE has no {' '.join(missing)}")
    outputs = kit_outputs(liberty_text, cells)

    names = {}

    def node(net):
        name = spice_name(net)
        if name.lower() in ("vdd", "vss") and net not in PORTS:
            raise NetlistError(f"net {net} takes a supply's name")
        known = names.setdefault(name.lower(), net)
        if known != net:
            raise NetlistError(f"nets {known} and {net} both become {name}")
        return name

    lines = [f"* {module} gate level from {source}, written by flow/netlist.py", ""]
    lines.append(f".subckt {SUBCKT} " + " ".join(PORTS) + " vdd vss")
    for cell, instance, pins in instances:
        nodes = []
        for pin in kit[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(node(pins[pin]))
            elif pin in outputs[cell]:
                nodes.append(node(f"open_{spice_name(instance)}_{pin}"))
            else:
                raise NetlistError(f"input {pin} of {instance} ({cell}) is not connected")
        extra = set(pins) - set(kit[cell])
        if extra:
            raise NetlistError(f"{instance} ({cell}) has no pin {' '.join(sorted(extra))}")
        lines.append(f"x{spice_name(instance)} " + " ".join(nodes) + f" {cell}")

    lines += ["", "* ROUTED WIRE LOADS"]
    for net, capacitance in wire_loads(spef_text).items():
        name = spice_name(net)
        if name.lower() not in names:
            raise NetlistError(f"the SPEF net {net} is not in the netlist")
        lines.append(f"cw_{name} {name} vss {capacitance:.4g}")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n", cells, len(instances)


def main(arguments):
    if len(arguments) != 3:
        print("use: python3 -m flow.netlist NETLIST.v NETLIST.spef OUT.spice", file=sys.stderr)
        return 2
    verilog, spef, out = (Path(argument) for argument in arguments)
    try:
        text, cells, count = write(read_text(verilog), read_text(KIT_SPICE), read_text(KIT_LIBERTY),
                                   read_text(spef), verilog.name)
    except NetlistError as error:
        print(f"error: {verilog}: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"{out}: {count} instances of {len(cells)} kit cells")
    print("cells: " + " ".join(cells))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
