# =============================================================================
# stress.py  terminal voltages of every 1.8 V device
# =============================================================================
"""Device table of the macro from its netlists, and peak stress from a transient.

Run as `python3 -m whelm.stress` to print the table, or with `--save DECK` to
rewrite the save block of a bench deck from it.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# -----------------------------------------------------------------------------
# Rating
# -----------------------------------------------------------------------------

WAKE_EXCESS_V = 0.1      # wake-up peak above the settled peak

# The channel counts as formed once the gate is 0.4 V past either end of it.
# The kit's nfet_01v8 reaches 100 nA W/L only at 0.52 to 0.72 V over the
# corners, so an instant just below threshold is read as formed and left out
# of VGB. The varactor's VGB at Vtune 1.6 V moves with this value one for one.
CHANNEL_ON_V = 0.4

RATED = {
    "sky130_fd_pr__nfet_01v8":     "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8":     "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
KIT_PREFIX = "sky130_fd_pr__"
GROUND = "0"

# (cell, instance name pattern, group), first match wins; any other device
# takes its cell's name without the whelm_ prefix
GROUPS = [
    ("whelm_core", r"xmpair",   "pair"),
    ("whelm_core", r"xmtail",   "tail"),
    ("whelm_tank", r"xmvar",    "varactor"),
    ("whelm_tank", r"xmb\d",    "bank_switch"),
    ("whelm_tank", r"xmh\d",    "holder"),
    ("whelm_tank", r"xmsw",     "gate_switch"),
    ("whelm_quad", r"xmfollow", "follower"),
    ("whelm_quad", r"xmsink",   "follower_sink"),
    ("whelm_bias", r"",         "bias"),
    ("whelm_cml",  r"",         "cml"),
]

QUANTITIES = ("vgs", "vgd", "vds", "vgb_off")


class StressError(RuntimeError):
    """A netlist or trace set that does not give the device stress."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    group: str

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.body)


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def logical_lines(text, origin):
    """Lower-case lines with comments removed and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{origin}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0] + " " + line[1:].strip(), lines[-1][1])
            continue
        lines.append((line.lower(), number))
    return lines


def read_subcircuits(paths):
    """{name: (ports, [(tokens, origin)])} of every subcircuit in the files."""
    subcircuits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise StressError(f"{path}: no such netlist")
        current = None
        for line, number in logical_lines(path.read_text(errors="replace"), path):
            tokens = line.split()
            origin = f"{path.name}:{number}"
            if tokens[0] == ".subckt":
                if current is not None:
                    raise StressError(f"{origin}: .subckt inside {current}")
                if len(tokens) < 2:
                    raise StressError(f"{origin}: .subckt without a name")
                current = tokens[1]
                if current in subcircuits:
                    raise StressError(f"{origin}: subcircuit {current} defined twice")
                ports = [word for word in tokens[2:] if "=" not in word and word != "params:"]
                subcircuits[current] = (ports, [])
            elif tokens[0] == ".ends":
                if current is None:
                    raise StressError(f"{origin}: .ends without .subckt")
                current = None
            elif current is not None and not tokens[0].startswith("."):
                subcircuits[current][1].append((tokens, origin))
        if current is not None:
            raise StressError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def instance_call(tokens, origin):
    """(nodes, subcircuit) of an X or M line; parameters are the words holding '='."""
    words = []
    for word in tokens[1:]:
        if "=" in word or word == "params:":
            break
        words.append(word)
    if len(words) < 2:
        raise StressError(f"{origin}: {tokens[0]} has no nodes or no subcircuit")
    return words[:-1], words[-1]


def group_of(cell, instance):
    for group_cell, pattern, group in GROUPS:
        if cell == group_cell and re.match(pattern, instance):
            return group
    return cell.removeprefix("whelm_")


def flatten(subcircuits, cell, path, connections):
    """Every rated device below cell, with flat node names as ngspice saves them."""
    if cell not in subcircuits:
        raise StressError(f"no subcircuit {cell}")
    ports, body = subcircuits[cell]
    if len(connections) != len(ports):
        raise StressError(f"{path}: {len(connections)} nodes for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, connections))

    def flat(node):
        if node in mapping:
            return mapping[node]
        if node in ("0", "gnd"):
            return GROUND
        return f"{path}.{node}"

    devices = []
    for tokens, origin in body:
        letter = tokens[0][0]
        if letter not in "xm":
            continue
        nodes, called = instance_call(tokens, origin)
        instance = tokens[0]
        if called in RATED:
            if len(nodes) != 4:
                raise StressError(f"{origin}: {instance} has {len(nodes)} nodes, a MOSFET 4")
            drain, gate, source, bulk = map(flat, nodes)
            devices.append(Device(f"{path}.{instance}", RATED[called], drain, gate, source, bulk,
                                  group_of(cell, instance)))
        elif called.startswith(KIT_PREFIX):
            continue
        elif letter == "m":
            raise StressError(f"{origin}: {instance} uses model {called}, which has no rating here")
        elif called in subcircuits:
            devices += flatten(subcircuits, called, f"{path}.{instance}", [flat(node) for node in nodes])
        else:
            raise StressError(f"{origin}: {instance} calls {called}, which no netlist defines")
    return devices


def top_call(deck, top):
    """(instance, connections) of the deck's one instance of the top cell."""
    calls = []
    for line, number in logical_lines(Path(deck).read_text(errors="replace"), deck):
        tokens = line.split()
        if tokens[0].startswith("x"):
            nodes, called = instance_call(tokens, f"{Path(deck).name}:{number}")
            if called == top:
                calls.append((tokens[0], [GROUND if node in ("0", "gnd") else node for node in nodes]))
    if len(calls) != 1:
        raise StressError(f"{deck}: {len(calls)} instances of {top}, 1 expected")
    return calls[0]


def macro_devices(deck=ROOT / "benches" / "startup.sp", cells=ROOT / "cells", top="whelm"):
    """The rated devices of the top cell as the deck instantiates it, read from the schematic cells."""
    paths = sorted(Path(cells).glob("*.spice"))
    if not paths:
        raise StressError(f"{cells}: no cell netlists")
    instance, connections = top_call(deck, top)
    devices = flatten(read_subcircuits(paths), top, instance, connections)
    if not devices:
        raise StressError(f"{top}: no 1.8 V devices found")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise StressError(f"{top}: device names repeat")
    return devices


def traces_needed(devices):
    """Node voltages that the devices need, as ngspice names them."""
    nodes = sorted({node for device in devices for node in device.nodes if node != GROUND})
    return [f"v({node})" for node in nodes]


# -----------------------------------------------------------------------------
# Peaks
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Peak:
    value: float
    device: str
    group: str
    what: str


def node_voltage(traces, node, size):
    if node == GROUND:
        return np.zeros(size)
    key = f"v({node})"
    if key not in traces:
        raise StressError(f"no trace {key}")
    return traces[key]


def device_peaks(device, traces, keep):
    """{quantity: largest value} of one device over the samples in keep, with 'forward'
    and the name of the junction that gave it."""
    size = keep.size
    drain, gate, source, body = (node_voltage(traces, node, size)[keep] for node in device.nodes)
    sign = 1.0 if device.kind == "n" else -1.0

    # channel formed from either end
    on = (sign * (gate - source) >= CHANNEL_ON_V) | (sign * (gate - drain) >= CHANNEL_ON_V)
    gate_body = np.abs(gate - body)[~on]

    peaks = {
        "vgs":     float(np.max(np.abs(gate - source))),
        "vgd":     float(np.max(np.abs(gate - drain))),
        "vds":     float(np.max(np.abs(drain - source))),
        "vgb_off": float(np.max(gate_body)) if gate_body.size else -np.inf,
    }

    # p side minus n side of each junction; a PMOS well also meets the substrate at ground
    if device.kind == "n":
        junctions = {"drain": body - drain, "source": body - source}
    else:
        junctions = {"drain": drain - body, "source": source - body, "well": -body}
    forward = {name: float(np.max(bias)) for name, bias in junctions.items()}
    junction = max(forward, key=forward.get)
    return peaks, forward[junction], junction


def window_mask(time, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16:
        raise StressError(f"no samples between {start:g} and {stop:g} s")
    return keep


def window_peaks(devices, time, traces, start, stop):
    """Worst of each quantity, of the forward bias, and of each group, over one window."""
    keep = window_mask(time, start, stop)
    worst = {}

    def offer(key, value, device, what):
        if key not in worst or value > worst[key].value:
            worst[key] = Peak(value, device.name, device.group, what)

    for device in devices:
        peaks, forward, junction = device_peaks(device, traces, keep)
        for quantity, value in peaks.items():
            offer(quantity, value, device, quantity)
            offer("stress", value, device, quantity)
            offer(f"stress_{device.group}", value, device, quantity)
        offer("forward", forward, device, f"{junction} junction")
        offer(f"forward_{device.group}", forward, device, f"{junction} junction")
    return worst


def combine(runs):
    """Worst over runs of {run: {key: Peak}}, as {key: (Peak, run)}."""
    worst = {}
    for run, peaks in runs.items():
        for key, peak in peaks.items():
            if key not in worst or peak.value > worst[key][0].value:
                worst[key] = (peak, run)
    return worst


LABELS = {"vgs": "|VGS|", "vgd": "|VGD|", "vds": "|VDS|", "vgb_off": "|VGB| off"}


def describe(peak):
    what = LABELS.get(peak.what, peak.what)
    return f"{peak.value:.4f} V, {what} of {peak.device} ({peak.group})"


# -----------------------------------------------------------------------------
# Table and save block
# -----------------------------------------------------------------------------

SAVE_BEGIN = "* device nodes, typed out by python3 -m whelm.stress --save DECK"
SAVE_END = "* end of device nodes"
SAVE_PER_LINE = 5


def save_block(devices, extra, indent=""):
    names = sorted(set(traces_needed(devices)) | {name.lower() for name in extra})
    lines = [SAVE_BEGIN]
    for index in range(0, len(names), SAVE_PER_LINE):
        lines.append("save " + " ".join(names[index:index + SAVE_PER_LINE]))
    lines.append(SAVE_END)
    return [indent + line for line in lines]


def saved_block(deck_text):
    """Lines between the save markers of a deck, or an error if they are missing."""
    lines = [line.strip() for line in deck_text.splitlines()]
    if lines.count(SAVE_BEGIN) != 1 or lines.count(SAVE_END) != 1:
        raise StressError("the deck has no single device save block")
    first, last = lines.index(SAVE_BEGIN), lines.index(SAVE_END)
    if last < first:
        raise StressError("the device save block ends before it begins")
    return first, last


def saved_traces(deck_text):
    first, last = saved_block(deck_text)
    names = []
    for line in deck_text.splitlines()[first + 1:last]:
        words = line.split()
        if not words or words[0] != "save":
            raise StressError(f"unexpected line in the save block: {line}")
        names += words[1:]
    return names


def rewrite_save(deck, extra):
    text = Path(deck).read_text()
    first, last = saved_block(text)
    lines = text.splitlines()
    indent = lines[first][:len(lines[first]) - len(lines[first].lstrip())]
    lines[first:last + 1] = save_block(macro_devices(deck), extra, indent)
    Path(deck).write_text("\n".join(lines) + "\n")


def main(argv):
    from whelm import post

    if len(argv) == 3 and argv[1] == "--save":
        rewrite_save(argv[2], post.STARTUP_TRACES)
        return 0
    if len(argv) != 1:
        print("usage: python3 -m whelm.stress [--save DECK]", file=sys.stderr)
        return 2
    devices = macro_devices()
    print(f"* {'device':<28} {'kind':<5} {'group':<14} {'drain':<22} {'gate':<22} {'source':<22} body")
    for device in devices:
        print(f"* {device.name:<28} {device.kind:<5} {device.group:<14} {device.drain:<22} "
              f"{device.gate:<22} {device.source:<22} {device.body}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
