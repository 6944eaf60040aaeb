# ============================================================================
# spice.py                ngspice runs and extracted netlists for the tests
# ============================================================================
# Shared by the test files: one way to run ngspice on a deck, and one reader
# of a subcircuit that Magic extracted. Not a test file itself.

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import spice_run  # noqa: E402

MODELS = spice_run.MODELS

SPICE_NUMBER = re.compile(r"(?i)[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?")


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
# tools/spice_run.py makes the run; a failed run fails the test with its
# reason.

def ngspice(folder, deck, name="deck", timeout=300):
    """Runs deck in folder and returns what ngspice printed on stdout."""
    return spice_run.run(folder, deck, name, timeout)[0]


# Corners that the tests run at
CORNERS = {name: spice_run.CORNERS[name] for name in ("tt_27", "ff_85")}


def header(title, netlist, corner):
    """Header of a PA bench run outside signoff at one corner: models,
    temperature and the netlist, where one is given, in place of what
    signoff supplies."""
    lines = [f"* {title}"] + spice_run.models(*CORNERS[corner])
    if netlist:
        lines.append(f".include {netlist}")
    return "\n".join(lines) + "\n"


def typical(title, netlist):
    """Header of a PA bench run outside signoff at tt_27."""
    return header(title, netlist, "tt_27")


def bench_body(bench):
    """The body of benches/BENCH.sp for a run outside signoff."""
    return spice_run.bench_body(ROOT / "benches" / f"{bench}.sp", ROOT)


# ----------------------------------------------------------------------------
# Post step output
# ----------------------------------------------------------------------------

def printed(stdout):
    """Every name = value line of a post step, each name once, as text."""
    names = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unreadable line: {line}"
        assert match[1] not in names, f"{match[1]} printed twice"
        names[match[1]] = match[2]
    return names


# ----------------------------------------------------------------------------
# Extracted netlists
# ----------------------------------------------------------------------------
# With parasitics = "rc" Magic splits each net into pieces named NET__*,
# joined by resistors.

def on_net(node, net):
    """Whether node is net itself or one of its pieces."""
    return node == net or node.startswith(net + "__")


def subcircuit(path, cell):
    """Ports and body lines of the one subcircuit named cell in path."""
    lines = Path(path).read_text().splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(heads) != 1:
        raise ValueError(f"{path}: {len(heads)} subcircuits named {cell}")
    ports = lines[heads[0]].split()[2:]
    if not ports:
        raise ValueError(f"{path}: {cell} has no ports")
    for k in range(heads[0] + 1, len(lines)):
        if re.match(r"(?i)^\.ends", lines[k]):
            return ports, lines[heads[0] + 1:k]
    raise ValueError(f"{path}: {cell} has no .ends")


# Magic writes a floating-node resistor (Rfloat) in both forms, so only
# resistors on a port's pieces count.
def wire_resistors(path, cell):
    """Number of resistors on each port's net in the subcircuit cell of path."""
    ports, body = subcircuit(path, cell)
    counts = dict.fromkeys(ports, 0)
    for line in body:
        if not re.match(r"(?i)^r", line):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}: unparsed resistor line '{line}'")
        if not SPICE_NUMBER.fullmatch(fields[3]):
            raise ValueError(f"{path}: unparsed resistor value in '{line}'")
        for port in ports:
            if any(on_net(node, port) for node in fields[1:3]):
                counts[port] += 1
    return counts
