# CTLE and limiter headroom

from collections import namedtuple

import numpy as np

from spice import BENCH, log

# Tail current sources and input devices of the CTLE and the limiter, by instance below the lane.
# The Miller sub-amplifier has no tail. Its NMOS is biased from the mirror and driven through its own coupling
# capacitor like the PMOS, so both are listed as inputs. The DAC cell sources of la_last (nsrc0p to nsrc2n) feed
# the tail whenever their bit is set. Left out of la_last are nswfix and the DAC switches ntail0p to ntail2n, which
# sit in series with the tail sources and run in triode whenever they are on, and the bleed sources nsrcbp and
# nsrcbn, which feed the loads.
DEVICES = {
    "xctle.xstage1": ("ntailp", "ntailn", "ninp", "ninn"),
    "xctle.xstage2": ("ntailp", "ntailn", "ninp", "ninn"),
    "xctle.xmiller1": ("nsubnp", "nsubnn", "nsubpp", "nsubpn"),
    "xctle.xmiller2": ("nsubnp", "nsubnn", "nsubpp", "nsubpn"),
    "xla.xstage1": ("ntail", "ninp", "ninn"),
    "xla.xstage2": ("ntail", "ninp", "ninn"),
    "xla.xstage3": ("ntail", "ninp", "ninn"),
    "xla.xlast": ("ninp", "ninn", "nsrcfix", "nsrc0p", "nsrc0n", "nsrc1p", "nsrc1n", "nsrc2p", "nsrc2n"),
    "xla.xoffset": ("ntail", "ngp", "ngn"),
}

Device = namedtuple("Device", "name path drain source pmos")


def device_names():
    return [f"{instance}.{device}" for instance, devices in DEVICES.items() for device in devices]


# netlist reading

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def netlist_cards(texts):
    # element cards outside any subcircuit, and every subcircuit with its ports and cards
    top = {}
    cells = {}
    for text in texts:
        cards = top
        for line in joined_lines(text.lower()):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                cards = {}
                cells[words[1]] = ([word for word in words[2:] if "=" not in word], cards)
            elif words[0] == ".ends":
                cards = top
            elif words[0][0] in "xn":
                cards[words[0]] = words
    return top, cells


def resolve(name, prefix, top, cells, run):
    # the drain and source nets of one device, named as the simulator names them
    path = prefix + name
    *instances, device = path.split(".")
    cards, nets, scope = top, {}, ""

    def net(node):
        return nets.get(node, node if node == "0" else scope + node)

    for instance in instances:
        words = cards.get(instance)
        if words is None:
            raise SystemExit(f"{BENCH}: run {run} has no instance {scope + instance} for device {name}")
        nodes = [word for word in words[1:] if "=" not in word]
        ports, inner = cells.get(nodes[-1], (None, None))
        if ports is None or len(ports) != len(nodes) - 1:
            raise SystemExit(f"{BENCH}: run {run} cannot place subcircuit {nodes[-1]} of {scope + instance} "
                             f"for device {name}")
        nets = dict(zip(ports, [net(node) for node in nodes[:-1]]))
        cards, scope = inner, f"{scope}{instance}."

    words = cards.get(device)
    if words is None or len(words) < 6:
        raise SystemExit(f"{BENCH}: run {run} has no device {name}")
    return Device(name, path, net(words[1]), net(words[3]), words[5].startswith("pmos"))


def devices(texts, prefix, run):
    top, cells = netlist_cards(texts)
    return [resolve(name, prefix, top, cells, run) for name in device_names()]


# saves and waves

def vdssat(device):
    return f"@n.{device.path}[vdssat]"


def save_lines(listed):
    nets = sorted({net for device in listed for net in (device.drain, device.source)})
    lines = [".save " + " ".join(f"v({net})" for net in nets)]
    lines += [f".save {vdssat(device)}" for device in listed]
    return lines


def read_vectors(path, run):
    # a wrdata file with a header line of vector names; vectors that the simulator did not report are absent
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{BENCH}: cannot read the headroom waves of run {run}: {error}")
    if header[:1] != ["time"] or data.shape[1] != len(header) or len(data) < 2:
        raise SystemExit(f"{BENCH}: garbled headroom waves of run {run} in {path}")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{BENCH}: non-finite headroom waves of run {run} in {path}")
    vectors = {name: data[:, index] for index, name in enumerate(header) if name != "time"}
    return data[:, 0], vectors


# least headroom

def least(listed, time, vectors, span, run):
    # least Vds - Vdsat in mV of each device over the span, Vsd - |Vdsat| for a PMOS
    inside = (time >= span[0]) & (time <= span[1])
    if not np.any(inside):
        raise SystemExit(f"{BENCH}: run {run} has no time point from {span[0] * 1e9:.2f} to {span[1] * 1e9:.2f} ns")
    result = {}
    for device in listed:
        for vector in (device.drain, device.source, vdssat(device)):
            if vector not in vectors:
                raise SystemExit(f"{BENCH}: run {run} does not report {vector} of device {device.name}")
        drop = vectors[device.drain][inside] - vectors[device.source][inside]
        if device.pmos:
            drop = -drop
        result[device.name] = float(np.min(drop - np.abs(vectors[vdssat(device)][inside]))) * 1e3
    return result


def report_table(columns):
    """Log the table of least headroom, one column a run, and return the least of each run with its device."""
    labels = list(columns)
    width = max(len(name) for name in device_names())
    log("least headroom in mV over the data")
    log(f"{'device':<{width}}" + "".join(f"  {label:>14}" for label in labels))
    for name in device_names():
        log(f"{name:<{width}}" + "".join(f"  {columns[label][name]:>14.1f}" for label in labels))
    worst = {}
    for label in labels:
        name = min(columns[label], key=columns[label].get)
        worst[label] = (columns[label][name], name)
        log(f"least at {label}: {columns[label][name]:.1f} mV, set by {name}")
    return worst
