import re
from dataclasses import dataclass

from roctane.spice import at_corner, run_deck
from roctane.bench.deck import set_params, swap_cells

CURRENT_TOLERANCE = 0.05
GM_TOLERANCE = 0.05
VGS_TOLERANCE_V = 0.010
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    instance: str
    predicted_id: float
    simulated_id: float
    predicted_gm: float
    simulated_gm: float
    predicted_vgs: float
    simulated_vgs: float

    @property
    def id_error(self):
        return self.predicted_id / self.simulated_id - 1

    @property
    def gm_error(self):
        return self.predicted_gm / self.simulated_gm - 1

    @property
    def vgs_error(self):
        return self.predicted_vgs - self.simulated_vgs

    @property
    def met(self):
        return (abs(self.id_error) <= CURRENT_TOLERANCE and abs(self.gm_error) <= GM_TOLERANCE
                and abs(self.vgs_error) <= VGS_TOLERANCE_V)


def dut_nets(deck, cell):
    """Subcircuit port -> testbench net, from the deck's instance of the cell and its .subckt line."""
    instance = ports = None
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
        elif words[0].lower().startswith("x") and words[-1] == cell:
            instance = words
    if instance is None or ports is None:
        raise CheckError(f"the deck has no instance or no .subckt of {cell}")
    if len(instance) - 2 != len(ports):
        raise CheckError(f"{instance[0]} has {len(instance) - 2} nets, {cell} has {len(ports)} ports")
    return instance[0].lower(), dict(zip(ports, instance[1:-1]))


def node(name, dut, ports):
    if name in ports:
        net = ports[name]
        return "0" if net in ("0", "gnd") else net
    return f"{dut}.{name}"


def op_deck(deck, cell, devices):
    """The testbench with its .control replaced by one operating point that prints every device's current and
    gm and the voltage of each net that the devices touch."""
    dut, ports = dut_nets(deck, cell)
    nets = sorted({net for device in devices.values() for net in device.nets})
    lines = ["op"]
    for net in nets:
        lines.append(f"let v_{_safe(net)} = v({node(net, dut, ports)})" if node(net, dut, ports) != "0"
                     else f"let v_{_safe(net)} = 0")
        lines.append(f"print v_{_safe(net)}")
    for name, device in devices.items():
        inner = f"@m.{dut}.{name.lower()}.msky130_fd_pr__{device.kind}"
        lines.append(f"print {inner}[id] {inner}[gm]")
    start, end = deck.lower().find(".control"), deck.lower().find(".endc")
    if start < 0 or end < 0:
        raise CheckError("the testbench has no .control section")
    return deck[:start] + ".control\n" + "\n".join(lines) + "\n" + deck[end:]


def _safe(net):
    return re.sub(r"\W", "_", net)


def simulate(tb_path, netlist_path, cell, devices, process, temp, vdd, params, folder):
    text = open(tb_path).read()
    text = swap_cells(text, netlist_path)
    deck = set_params(at_corner(op_deck(text, cell, devices), process, temp, vdd), params)
    output = run_deck(deck, folder)
    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    dut, _ = dut_nets(text, cell)
    found = {}
    for name, device in devices.items():
        inner = f"@m.{dut}.{name.lower()}.msky130_fd_pr__{device.kind}"
        try:
            current, gm = values[f"{inner}[id]"], values[f"{inner}[gm]"]
            d, g, s = (values[f"v_{_safe(net)}"] for net in device.nets[:3])
        except KeyError as missing:
            raise CheckError(f"ngspice printed no {missing} for {name}") from None
        vgs = g - s
        found[name] = dict(id=abs(current), gm=abs(gm), vgs=abs(vgs))
    return found


def compare(predicted, simulated):
    """One row a device: predicted is instance -> op dict of roctane.gmid.ota.solve."""
    rows = []
    for name, op in predicted.items():
        if name not in simulated:
            raise CheckError(f"no simulated operating point for {name}")
        sim = simulated[name]
        if sim["id"] <= 0 or sim["gm"] <= 0:
            raise CheckError(f"{name} carries no current in the simulation")
        rows.append(Row(name, op["id"], sim["id"], op["gm"], sim["gm"], op["vgs"], sim["vgs"]))
    return rows


def table(rows):
    lines = ["| Device | ID predicted (uA) | ID simulated (uA) | gm predicted (uS) | gm simulated (uS) | "
             "VGS predicted (V) | VGS simulated (V) | Within 5 % and 10 mV |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.instance} | {row.predicted_id * 1e6:.3f} | {row.simulated_id * 1e6:.3f} | "
                     f"{row.predicted_gm * 1e6:.2f} | {row.simulated_gm * 1e6:.2f} | {row.predicted_vgs:.4f} | "
                     f"{row.simulated_vgs:.4f} | {'yes' if row.met else 'no'} |")
    return "\n".join(lines)
