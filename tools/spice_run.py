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
