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


# headroom by group

# A prefix names a whole instance or a whole device, never part of a name.
GROUPS = [
    ("ctle_tail", "CTLE tails", ("xctle.xstage1.ntailp", "xctle.xstage1.ntailn",
                                 "xctle.xstage2.ntailp", "xctle.xstage2.ntailn")),
    ("ctle_input", "CTLE stage inputs", ("xctle.xstage1.ninp", "xctle.xstage1.ninn",
                                         "xctle.xstage2.ninp", "xctle.xstage2.ninn")),
    ("miller", "Miller sub-amplifiers", ("xctle.xmiller1", "xctle.xmiller2")),
    ("limiter_first", "first limiter stage", ("xla.xstage1",)),
    ("limiter_later", "later limiter stages", ("xla.xstage2", "xla.xstage3", "xla.xlast", "xla.xoffset")),
]


def matches(name, prefixes):
    return any(name == prefix or name.startswith(prefix + ".") for prefix in prefixes)


def group_of(name):
    # Only the rows are grouped. The Miller shunt and the DAC switches of the last limiter stage run in triode
    # and must not take a group from their instance prefix.
    if name in device_names():
        for key, _, prefixes in GROUPS:
            if matches(name, prefixes):
                return key
    raise SystemExit(f"{BENCH}: device {name} falls in no headroom group")


def group_least(column, run=None):
    """Return the least figure of each group with the device that sets it, the first device on a tie."""
    least = {}
    for name in device_names():
        if name not in column:
            where = f" of run {run}" if run is not None else ""
            raise SystemExit(f"{BENCH}: the headroom column{where} has no figure for device {name}")
        key = group_of(name)
        if key not in least or column[name] < least[key][0]:
            least[key] = (column[name], name)
    return {key: least[key] for key, _, _ in GROUPS}


def report_groups(columns):
    """Log the least headroom of each group, one column a run, and return the least over all runs with its run."""
    labels = list(columns)
    least = {label: group_least(columns[label], label) for label in labels}
    cells = {label: {key: f"{figure:.1f} {name}" for key, (figure, name) in least[label].items()} for label in labels}

    # lay out the table
    width = max(len(group) for _, group, _ in GROUPS)
    spans = {label: max([len(label), *(len(cell) for cell in cells[label].values())]) for label in labels}
    log("least headroom in mV by group")
    log((f"{'group':<{width}}" + "".join(f"  {label:<{spans[label]}}" for label in labels)).rstrip())
    for key, group, _ in GROUPS:
        log((f"{group:<{width}}" + "".join(f"  {cells[label][key]:<{spans[label]}}" for label in labels)).rstrip())

    # least of each group over the runs, the first run on a tie
    worst = {}
    for key, _, _ in GROUPS:
        for label in labels:
            figure, name = least[label][key]
            if key not in worst or figure < worst[key][0]:
                worst[key] = (figure, name, label)
    return worst
