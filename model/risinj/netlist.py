"""The netlists that signoff hands a command bench."""

import os
import re
import subprocess
import time

from risinj.sized_models import ModelError, logical_lines

STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# ngspice start-up file of every bench run. ngspice reads the run folder's own file before the one
# that signoff points it at, so the bounds must be here. After Newton, gmin stepping and source
# stepping have failed, ngspice falls back on a transient operating point of 10 us at 100 ns steps,
# which has run for many minutes without converging; a step of 0 switches it off, so such a point
# fails at once with ngspice's own message. skywaterpdk reads the kit's model cards about 1 s faster
# a whole deck and leaves every solution bit for bit the same; ng_nomodcheck is left out on purpose,
# because it skips the BSIM4 check that clamps A2 to 1 in several of the kit's bins and so changes
# the waves.
SPICEINIT = """set num_threads=1
option itl1=100 itl2=50 itl4=10
optran 1 1 1 0 1n 0
set skywaterpdk
"""


def netlist_text(path):
    """The netlist with its includes, to see which cells it defines."""
    text = open(path).read()
    for name in re.findall(r'^\s*\.include\s+"?([^"\s]+)', text, re.M | re.I):
        name = os.path.join(os.path.dirname(path), name)
        if os.path.exists(name) and name.endswith((".spice", ".sp", ".cir")):
            text += open(name).read()
    return text


def defines(text, cell):
    return re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I) is not None


def oscillator_head(title, header, netlist, text):
    """First lines of a deck on the oscillator: models, cells, the kit's standard cells where the
    netlist lacks them, the coil and the oscillator."""
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if not defines(text, "sky130_fd_sc_hd__inv_1"):
        lines.append(f'.include "{STDCELLS}"')
    return lines + [f'.include "{root}/spice/coil.spice"', f'.include "{root}/spice/osc.spice"']


def reference_pwl(edges, period, level, stop, edge=50e-12):
    """Points of a reference source rising at each of edges, high for half a period, with real edges."""
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + edge, level), (start + period / 2, level),
                   (start + period / 2 + edge, 0.0)]
    points.append((max(stop, points[-1][0] + 1e-12), 0.0))
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


class DeckError(RuntimeError):
    pass


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def run_deck(folder, name, text, outputs):
    """Write NAME.sp, clear the outputs of an earlier run and run it in ngspice on one thread.
    Returns the CPU seconds of this process and every finished child so far."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    write_spiceinit(folder)

    start = time.process_time()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    cpu = time.process_time() - start + sum(os.times()[2:4])
    if result.returncode != 0:
        raise DeckError(f"ngspice exited {result.returncode}, see {name}.log")
    return cpu


def subckt(text, cell):
    """Definition line, pins and element lines of the first definition of cell, as logical lines."""
    try:
        lines = logical_lines(text)
    except ModelError as error:
        raise DeckError(str(error)) from None
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise DeckError(f"{cell} is not defined")
    pins = []
    for token in lines[start].split()[2:]:
        if "=" in token or token.lower() == "params:":
            break
        pins.append(token)
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            return lines[start], pins, body
        body.append(line)
    raise DeckError(f"{cell} has no .ends")


def _terminals(line):
    """Channel nodes and gate node of one element line. A kit transistor's gate is its second
    node; every other element, a subcircuit of any other kind included, joins all of its nodes."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        count = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        model, nodes = tokens[count - 1], tokens[1:count - 1]
        if "fet" in model and len(nodes) == 4:
            return {nodes[0], nodes[2], nodes[3]}, nodes[1]
        return set(nodes), None
    if kind == "m":
        return {tokens[1], tokens[3], tokens[4]}, tokens[2]
    if kind in "eg":
        return set(tokens[1:5]), None
    if kind == ".":
        return set(), None
    return set(tokens[1:3]), None


def input_stage(text, cell, inputs, name):
    """A copy of cell, renamed, that keeps only the elements that set the load on its inputs.

    It keeps the stage gated by the inputs with everything joined to it through channels, the
    elements gated by that stage's nodes with their own channels, and, over and over, whatever
    drives a gate among them. Pins end every channel. Dot lines such as .param stay."""
    head, pins, body = subckt(text, cell)
    stops = set(pins) | {"0"}
    channels, gates = zip(*(_terminals(line) for line in body)) if body else ((), ())
    joined = {}
    for index, nodes in enumerate(channels):
        for node in nodes - stops:
            joined.setdefault(node, set()).add(index)

    def group(seed):
        found = set(seed)
        todo = list(found)
        while todo:
            for node in channels[todo.pop()] - stops:
                for other in joined[node] - found:
                    found.add(other)
                    todo.append(other)
        return found

    stage = group(index for index, gate in enumerate(gates) if gate in inputs)
    if not stage:
        raise DeckError(f"no device of {cell} is gated by {', '.join(inputs)}")
    stage_nodes = set().union(*(channels[index] for index in stage)) - stops
    keep = stage | group(index for index, gate in enumerate(gates) if gate in stage_nodes)
    while True:
        driven = {gates[index] for index in keep} - stops - {None}
        more = group(set().union(*(joined[node] for node in driven & joined.keys()))) - keep
        if not more:
            break
        keep |= more
    keep |= {index for index, line in enumerate(body) if line.startswith(".")}
    head = re.sub(rf"^(\.subckt\s+){re.escape(cell)}", rf"\g<1>{name}", head, flags=re.I)
    return "\n".join([head] + [body[index] for index in sorted(keep)] + [".ends"])
