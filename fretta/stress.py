# ----------------------------------------------------------------------------
# stress.py : largest voltage across the input switch's devices
# ----------------------------------------------------------------------------

import itertools
import os
import pathlib
import subprocess
import sys

import numpy as np

from fretta.results import ResultError
from fretta.spicerun import logical_lines, run_deck

DECK = "benches/switch_stress.sp"
CELL = "bootstrap_switch"
INSTANCE = "xswp"
GROUND = "0"
TERMINALS = ("d", "g", "s", "b")


def subcircuit_mosfets(netlist_text, cell):
    """Ports of a subcircuit and its MOSFETs as (name, [d, g, s, b])."""
    ports, devices, inside = None, [], False
    for line in logical_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and keyword == ".ends":
            break
        elif inside and keyword.startswith("x") and len(words) > 5:
            model = next((word for word in words[1:] if "fet" in word.lower()), None)
            if model is not None:
                nodes = words[1:words.index(model)]
                if len(nodes) != len(TERMINALS):
                    raise ResultError(f"{words[0]} of {cell} has {len(nodes)} terminals")
                devices.append((words[0], nodes))
    if ports is None:
        raise ResultError(f"cell {cell} is not in the netlist")
    if not devices:
        raise ResultError(f"cell {cell} holds no MOSFET")
    return ports, devices


def instance_nodes(deck_text, instance, cell, ports):
    """Bench nodes on the ports of one instance line of the deck, by port."""
    for line in logical_lines(deck_text):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            if words[-1] != cell or len(words) != len(ports) + 2:
                raise ResultError(f"{instance} in the deck is not a {cell} "
                                  f"with {len(ports)} ports")
            return dict(zip(ports, words[1:-1]))
    raise ResultError(f"the deck holds no instance {instance}")


def bench_node(node, ports, instance, port_nodes):
    """The deck's name for a node of the instance."""
    if node in ports:
        if node not in port_nodes:
            raise ResultError(f"port {node} of {instance} has no bench node")
        return port_nodes[node]
    return f"{instance}.{node}"


def read_waveforms(path):
    """Columns of an ngspice wrdata file with one scale and a name row."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ResultError(f"cannot read waveforms from {path}: {error}") from error
    if len(names) < 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise ResultError(f"{path}: {data.shape[1] if data.size else 0} columns "
                          f"for {len(names)} names")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def largest_stress(waveforms, devices):
    """Largest voltage between any two terminals of any device.

    devices: (name, [bench nodes in d g s b order]). Returns the volts with
    the device and terminal pair where they occur.
    """
    worst = (-1.0, "", "")
    for name, nodes in devices:
        traces = []
        for node in nodes:
            key = node.lower()
            if key == GROUND:
                traces.append(0.0)
            elif f"v({key})" in waveforms:
                traces.append(waveforms[f"v({key})"])
            else:
                raise ResultError(f"no waveform of node {node} of {name}")
        for (first, a), (second, b) in itertools.combinations(
                zip(TERMINALS, traces), 2):
            volts = float(np.max(np.abs(np.asarray(a) - np.asarray(b))))
            if volts > worst[0]:
                worst = (volts, name, first + second)
    if worst[0] < 0:
        raise ResultError("no device to measure")
    return worst


def control_block(nodes, output):
    """Run, then write every node the devices touch."""
    probes = " ".join(f"v({node})" for node in sorted(nodes) if node != GROUND)
    return "\n".join([".control", "run", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {output} {probes}", ".endc"])


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        ports, devices = subcircuit_mosfets(pathlib.Path(netlist).read_text(), CELL)
        port_nodes = instance_nodes(pathlib.Path(DECK).read_text(), INSTANCE, CELL, ports)
        placed = [(name, [bench_node(node, ports, INSTANCE, port_nodes)
                          for node in nodes]) for name, nodes in devices]
        nodes = {node for _, terminals in placed for node in terminals}
        control = control_block(nodes, "stress.txt")
        run_deck("switch_stress", DECK, header, netlist, folder, [], control)
        waveforms = read_waveforms(pathlib.Path(folder) / "stress.txt")
        volts, device, pair = largest_stress(waveforms, placed)
    except (KeyError, OSError, ResultError, subprocess.TimeoutExpired) as error:
        print(f"switch_stress: {error}", file=sys.stderr)
        return 1

    print(f"# worst device {device}, terminals {pair}")
    print(f"devices = {len(placed)}")
    print(f"stress_v = {volts:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
