# ----------------------------------------------------------------------------
# spicerun.py : run project decks on the sign-off netlist
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

from fretta.results import ResultError

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice reads this from the run folder. One thread a run, and the kit's
# compatibility mode, as the sign-off tool's own runs have.
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def expand_includes(body, netlist_text, folder, root):
    """The deck with its non-cell project includes written out in place.

    Cells that the netlist defines are left to deck_text. Any $ROOT/path in
    the included text is linked into the run folder and named relative to
    it, because ngspice lowers the case of d_cosim arguments.
    """
    cells = {words[1].lower() for words in (line.split() for line in
                                             logical_lines(netlist_text))
             if len(words) > 1 and words[0].lower() == ".subckt"}
    lines = []
    for line in body.splitlines():
        match = re.match(r"\s*\.include\s+(spice/(\S+)\.spice)\s*$", line, re.IGNORECASE)
        if not match or match.group(2).lower() in cells:
            lines.append(line)
            continue
        source = pathlib.Path(root) / match.group(1)
        if not source.exists():
            raise ResultError(f"the deck includes {match.group(1)}, which is missing")
        lines.extend(source.read_text().splitlines())
    text = "\n".join(lines) + "\n"
    for path in sorted(set(re.findall(r"\$ROOT/([^\s\"\]]+)", text))):
        target = pathlib.Path(root) / path
        if not target.exists():
            raise ResultError(f"the deck names $ROOT/{path}, which is missing")
        link = pathlib.Path(folder) / target.name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
        text = text.replace(f"$ROOT/{path}", f"./{target.name}")
    return text


def with_params(body, params):
    """The deck with each named .param line set to a new value.

    Each name must be set by exactly one .param line of the deck.
    """
    lines = body.splitlines()
    for name, value in params.items():
        pattern = re.compile(rf"\s*\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise ResultError(f"the deck sets .param {name} {len(found)} times, not once")
        lines[found[0]] = f".param {name} = {value:.9g}"
    return "\n".join(lines) + "\n"


def deck_text(body, header, netlist, control=""):
    """A bench deck with the tool's header and cells in place of its own."""
    lines = body.splitlines()
    kept = [line for line in lines[1:]
            if not re.match(r"\s*\.include\s+spice/", line, re.IGNORECASE)]
    if control:
        ends = [index for index, line in enumerate(kept)
                if line.strip().lower() == ".end"]
        if not ends:
            raise ResultError("the deck has no .end line")
        kept[ends[-1]:ends[-1]] = control.splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + kept) + "\n"


def run_deck(name, body_path, header, netlist, folder, wanted, control="", signed=(),
             params=None):
    """Run one deck and return the figures named in wanted.

    Every figure must be positive, except those also named in signed.
    params gives new values to .param lines of the deck.
    """
    init = pathlib.Path(folder) / ".spiceinit"
    if not init.exists():
        init.write_text(SPICE_INIT)
    deck = pathlib.Path(folder) / f"{name}.sp"
    root = pathlib.Path(__file__).resolve().parents[1]
    body = with_params(pathlib.Path(body_path).read_text(), params or {})
    body = expand_includes(body, pathlib.Path(netlist).read_text(), folder, root)
    deck.write_text(deck_text(body, header, netlist, control))

    # No time-out of its own. The bench's minutes limit the run, and signoff
    # kills the whole process group when they run out.
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    (pathlib.Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode < 0:
        raise ResultError(f"{name}: ngspice was killed by signal {-result.returncode}")
    if result.returncode != 0:
        raise ResultError(f"{name}: ngspice exited with {result.returncode}")
    if "simulation(s) aborted" in result.stdout + result.stderr:
        raise ResultError(f"{name}: ngspice aborted the analysis")
    figures = {}
    for line in result.stdout.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in wanted:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or (value <= 0 and match.group(1) not in signed):
                raise ResultError(f"{name}: {match.group(1)} = {match.group(2)}")
            figures[match.group(1)] = value
    missing = [item for item in wanted if item not in figures]
    if missing:
        raise ResultError(f"{name}: missing {', '.join(missing)}")
    return figures
