# ----------------------------------------------------------------------------
# cellcopy.py : copies of a netlist's cell with inner nets on ports
# ----------------------------------------------------------------------------

from fretta.results import ResultError
from fretta.spicerun import logical_lines


def positional(words):
    """Nodes and model of an instance line: its words without key=value."""
    return [word for word in words[1:] if "=" not in word]


def is_mosfet(words):
    """A four-terminal MOSFET instance (X of a kit fet, or M)."""
    if not words or words[0][0].lower() not in "xm":
        return False
    fields = positional(words)
    return len(fields) == 5 and "fet" in fields[-1].lower()


def copy_cell(netlist, cell, copy, ports, rewire):
    """The cell's subcircuit renamed to copy, with ports appended after its
    own, and every line passed through rewire(words), which returns the
    words to keep. Each new port must be reached by some line."""
    lines = logical_lines(netlist)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt"
              and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise ResultError(f"the netlist defines {cell} {len(starts)} times, not once")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines))
            if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise ResultError(f"{cell} has no .ends")
    header = lines[start].split()
    clash = [port for port in ports if port.lower() in (name.lower() for name in header[2:])]
    if clash:
        raise ResultError(f"{cell} already has a port {', '.join(clash)}")

    body, reached = [], set()
    for line in lines[start + 1:ends[0]]:
        words = line.split()
        if words and not words[0].startswith("*"):
            rewired = rewire(list(words))
            if rewired != words:
                reached |= {word for word in rewired if word in ports}
                line = " ".join(rewired)
        body.append(line)
    missing = [port for port in ports if port not in reached]
    if missing:
        raise ResultError(f"no element of {cell} was moved to {', '.join(missing)}")

    title = " ".join([".subckt", copy] + header[2:] + list(ports))
    return "\n".join([title] + body + [f".ends {copy}"]) + "\n"
