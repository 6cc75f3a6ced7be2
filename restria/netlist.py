"""A SPICE subcircuit of the synthesised restria_search, from Yosys's gate-level Verilog."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "restria_search.sv"]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LIBRARY = CELLS / "spice" / "sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.M)
BITS = re.compile(r"^\\?([\w$.]+)\s*(?:\[(\d+)(?::(\d+))?\])?$")


class NetlistError(RuntimeError):
    pass


def synthesise(sources=SOURCES, liberty=LIBERTY, top="restria_search"):
    """Yosys's gate-level Verilog of the RTL on the typical Liberty."""
    script = "; ".join([
        f"read_slang {' '.join(str(path) for path in sources)}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty}",
        # The stock flow keeps the lpflow cells out, and so do we.
        f"abc -liberty {liberty} -dont_use sky130_fd_sc_hd__lpflow_*",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        "write_verilog -noattr -noexpr -",
    ])
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if done.returncode != 0:
        raise NetlistError(f"yosys failed: {done.stderr.strip()[-2000:]}")
    return done.stdout


def pin_orders(library_text):
    """Each cell's pins in the order of its .subckt line."""
    orders = {}
    lines = library_text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def _bits(text):
    """Net names of one Verilog net expression, most significant bit first."""
    text = text.strip()
    if text.startswith("{"):
        return [bit for part in text.strip("{}").split(",") for bit in _bits(part)]
    if re.fullmatch(r"1'b[01]", text):
        raise NetlistError(f"a constant ({text}) reaches a pin; the tie cells should have taken it")
    match = BITS.match(text)
    if not match:
        raise NetlistError(f"unreadable net {text!r}")
    name, high, low = match.groups()
    if high is None:
        return [name]
    low = high if low is None else low
    step = -1 if int(high) >= int(low) else 1
    return [f"{name}_{index}" for index in range(int(high), int(low) + step, step)]


class Nets:
    """Verilog nets joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, keep, other):
        self.parent[self.find(other)] = self.find(keep)


def spice_subckt(verilog, orders, name="restria_search"):
    """The gate-level netlist as one subcircuit on vdd and vss, ports in their Verilog order."""
    ports = []
    for line in verilog.splitlines():
        match = PORT.match(line)
        if match:
            ports += _bits(match.group(4) + (f"[{match.group(2)}:{match.group(3)}]" if match.group(2) else ""))
    if not ports:
        raise NetlistError("the netlist has no ports")

    # Ports keep their names through the joins.
    nets = Nets()
    for target, source in ASSIGN.findall(verilog):
        left, right = _bits(target), _bits(source)
        if len(left) != len(right):
            raise NetlistError(f"assign {target} = {source} joins {len(left)} bits to {len(right)}")
        for a, b in zip(left, right):
            a, b = (b, a) if b in ports else (a, b)
            nets.join(a, b)

    lines = [f".subckt {name} {' '.join(ports)} vdd vss"]
    count = 0
    for cell, instance, body in INSTANCE.findall(verilog):
        if cell not in orders:
            raise NetlistError(f"{cell} is not in the cell library")
        pins = {pin: _bits(net) for pin, net in PIN.findall(body)}
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins and len(pins[pin]) == 1:
                nodes.append(nets.find(pins[pin][0]))
            elif pin in pins or not pin.startswith(("HI", "LO")):
                raise NetlistError(f"{instance} ({cell}) leaves pin {pin} unconnected or wide")
            else:
                nodes.append(f"open_{count}_{pin}")
        lines.append(f"x{count} {' '.join(nodes)} {cell}")
        count += 1
    if count == 0:
        raise NetlistError("the netlist has no cells")

    # Two ports on one net, such as an output that repeats another, are tied by a
    # zero-volt source so that each keeps its own name.
    for port in ports:
        if nets.find(port) != port:
            lines.append(f"vjoin_{port} {port} {nets.find(port)} 0")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m restria.netlist")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    text = spice_subckt(synthesise(), pin_orders(LIBRARY.read_text()))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* restria_search on sky130_fd_sc_hd, generated by python3 -m restria.netlist\n{text}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
