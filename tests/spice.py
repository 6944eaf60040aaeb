# ============================================================================
# spice.py                ngspice runs and extracted netlists for the tests
# ============================================================================
# Shared by the test files: one way to run ngspice on a deck, and one reader
# of a subcircuit that Magic extracted. Not a test file itself.

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT    = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"

SPICE_NUMBER = re.compile(r"(?i)[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?")


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
# The kit's start-up file loads the OSDI models through $PDK, which the shell
# may point at another kit, so PDK is set for the run alone. ngspice loads its
# devices on more than one thread unless told otherwise, so every run is held
# to one. A non-zero exit or a line that says error or fatal fails the run.

def ngspice(folder, deck, name="deck", timeout=300):
    """Runs deck in folder and returns what ngspice printed on stdout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    errors = re.findall(r"(?im)^.*\b(?:error|fatal)\b.*$", log)
    assert not errors, errors[:5]
    return done.stdout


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
