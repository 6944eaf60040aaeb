# ============================================================================
# spice_run.py            ngspice runs and decks outside signoff
# ============================================================================
# Shared by the tools and the tests. The kit's start-up file loads the OSDI
# models through $PDK, which the shell may point at another kit, so PDK is
# set for the run alone. ngspice loads its devices on more than one thread
# unless told otherwise, so every run is held to one. A missing ngspice or
# start-up file, a time-out, a non-zero exit or a line that says error or
# fatal fails the run.

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

KIT     = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS  = KIT / "models"
TIMEOUT = 300           # s, a guard against a hung run, not a limit of any figure


# Process, resistor and capacitor sections and temperature of the nine
# locked corners
CORNERS = {
    "tt_27":  ("tt", "typ", "typ", 27),
    "tt_m40": ("tt", "typ", "typ", -40),
    "tt_85":  ("tt", "typ", "typ", 85),
    "ss_m40": ("ss", "wcs", "wcs", -40),
    "ss_27":  ("ss", "wcs", "wcs", 27),
    "ss_85":  ("ss", "wcs", "wcs", 85),
    "ff_m40": ("ff", "bcs", "bcs", -40),
    "ff_27":  ("ff", "bcs", "bcs", 27),
    "ff_85":  ("ff", "bcs", "bcs", 85),
}


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks outside signoff
# ----------------------------------------------------------------------------

def models(process, res, cap, temp):
    """Model lines and temperature of one corner, as signoff writes them at
    the head of a run."""
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerMOShv.lib mos_{process}",
            f".lib {MODELS}/cornerRES.lib res_{res}",
            f".lib {MODELS}/cornerCAP.lib cap_{cap}",
            f".lib {MODELS}/cornerDIO.lib dio_{process}",
            f".temp {temp:g}"]


def bench_body(path, root):
    """A bench deck without its title line and its own .lib lines, with
    $ROOT filled in, for a run outside signoff."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no bench deck {path}")
    body = path.read_text().split("\n", 1)[1]
    return re.sub(r"(?m)^\.lib .*$", "", body).replace("$ROOT", str(root))


def run(folder, deck, name="run", timeout=TIMEOUT):
    """Runs deck as folder/name.sp; returns stdout and the CPU seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (KIT / ".spiceinit").is_file():
        raise SpiceError(f"no kit start-up file {KIT / '.spiceinit'} (PDK_ROOT unset or wrong)")
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)

    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder.resolve()),
                                "OMP_NUM_THREADS": "1"}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / name}.sp: ngspice took longer than {timeout} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{folder / name}.sp: ngspice exited with {done.returncode}")
    errors = re.findall(r"(?im)^.*\b(?:error|fatal)\b.*$", log)
    if errors:
        raise SpiceError(f"{folder / name}.sp: {errors[0].strip()}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done.stdout, cpu


# ----------------------------------------------------------------------------
# Flat form of a block netlist
# ----------------------------------------------------------------------------
# The PA schematic places kit cells (blocks/pa/pa.sch), while the study
# tools read its parts as kit devices in subcircuit pa. flatten writes each
# cell instance of the top subcircuit out as the cell's elements, with the
# instance's nets on the cell's pins and the cell's own nets named
# INSTANCE_NET. An element keeps the instance's name where the cell holds
# one element, its own name where that is the instance's name with an index
# (the follower's XM1[k] in instance XM1), and INSTANCE_ELEMENT otherwise. The
# definitions of the cells written out are dropped.

def subckts(text):
    """{name: (pins, element lines)} of every subcircuit in text."""
    found = {}
    lines = text.splitlines()
    k = 0
    while k < len(lines):
        head = re.match(r"(?i)\s*\.subckt\s+(\S+)(.*)$", lines[k])
        if head:
            name = head[1]
            pins = [word for word in head[2].split() if "=" not in word]
            body = []
            k += 1
            while k < len(lines) and not re.match(r"(?i)\s*\.ends\b", lines[k]):
                if lines[k].strip() and not lines[k].lstrip().startswith("*"):
                    body.append(lines[k])
                k += 1
            if k == len(lines):
                raise SpiceError(f"subcircuit {name} has no .ends")
            if name.lower() in {key.lower() for key in found}:
                raise SpiceError(f"two subcircuits named {name}")
            found[name] = (pins, body)
        k += 1
    return found


def element_nets(words):
    """Index range of an element line's nets: after its name, up to the
    model, which is the last word before the first key=value."""
    end = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise SpiceError(f"unparsed element line '{' '.join(words)}'")
    return 1, end - 1


def flatten(text, top="pa"):
    cells = subckts(text)
    names = {name.lower(): name for name in cells}
    if top.lower() not in names:
        raise SpiceError(f"no subcircuit {top}")
    _, body = cells[names[top.lower()]]
    flat = []
    written = set()
    for line in body:
        words = line.split()
        first, last = element_nets(words)
        model = words[last]
        if not words[0][:1] in "xX" or model.lower() not in names or model.lower() == top.lower():
            flat.append(line)
            continue
        pins, inner = cells[names[model.lower()]]
        nets = words[first:last]
        if len(nets) != len(pins):
            raise SpiceError(f"{words[0]} gives {len(nets)} nets to {model}, which has {len(pins)} pins")
        where = dict(zip([pin.lower() for pin in pins], nets))
        written.add(model.lower())
        for element in inner:
            parts = element.split()
            a, b = element_nets(parts)
            if parts[b].lower() in names:
                raise SpiceError(f"{model} holds the subcircuit {parts[b]}, which flatten does not write out")
            if len(inner) == 1:
                name = words[0]
            elif parts[0].upper().startswith(words[0].upper() + "["):
                name = parts[0]
            else:
                name = f"{words[0]}_{parts[0]}"
            mapped = [where.get(net.lower(), f"{words[0]}_{net}") for net in parts[a:b]]
            flat.append(" ".join([name] + mapped + parts[b:]))

    # the text again, the top written flat and the cells written out dropped
    out = []
    skip = None
    for line in text.splitlines():
        head = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if skip is None and head and (head[1].lower() in written or head[1].lower() == top.lower()):
            skip = head[1].lower()
            if skip == top.lower():
                out.append(line)
                out.extend(flat)
            continue
        if skip is not None:
            if re.match(r"(?i)\s*\.ends\b", line):
                if skip == top.lower():
                    out.append(line)
                skip = None
            continue
        out.append(line)
    return "\n".join(out) + "\n"
