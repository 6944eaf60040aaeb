# ============================================================================
# test_pa_bias.py         PA bench bias and idle power at tt_27
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "pa.spice"
sys.path.insert(0, str(ROOT / "tests"))

import spice  # noqa: E402

HEADER = spice.typical("pa_idle at tt_27 for the tests", NETLIST)

# Chosen nominal follower current at tt_27, code 16, in mA
IQ_NOMINAL = 2.70
FINGERS    = 18


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        found[name] = float(value)
    return found


@pytest.fixture(scope="module")
def idle(tmp_path_factory):
    if not NETLIST.is_file():
        subprocess.run(["make", "build/netlist/pa.spice"], cwd=ROOT, check=True)
    body = spice.bench_body("pa_idle")
    extra = """
.control
op
let ratio = i(vvdd) / i(vrep)
let id_ma_code31 = 1e3 * @n.xpa.xm1.nsg13_lv_nmos[ids]
print ratio id_ma_code31
let iref_code16 = @irep[dc] / 1.3
alter @irep[dc] = iref_code16
op
let id_ma = 1e3 * @n.xpa.xm1.nsg13_lv_nmos[ids]
print id_ma
.endc
"""
    body = body.replace("\n.end\n", extra + "\n.end\n")
    folder = tmp_path_factory.mktemp("pa_idle")
    return figures(spice.ngspice(folder, HEADER + body))


def test_nominal_current(idle):
    assert idle["iq_ma"] == pytest.approx(IQ_NOMINAL, abs=0.03)


# pdc_mw comes from the current of the supply source. The second source is
# the follower's drain current read from the device at codes 16 and 31,
# times the 1.2 V of the supply, and a hand figure of 1.2 V times the
# chosen nominal current.
def test_power_against_the_device(idle):
    assert idle["pdc_mw"] == pytest.approx(1.2 * idle["id_ma"], rel=1e-3)
    assert idle["pdc_mw_code31"] == pytest.approx(1.2 * idle["id_ma_code31"], rel=1e-3)
    assert idle["pdc_mw"] == pytest.approx(1.2 * IQ_NOMINAL, rel=0.012)


def test_codes_in_order(idle):
    assert idle["iq_ma_code0"] < idle["iq_ma"] < idle["iq_ma_code31"]
    assert 0.2 < idle["vbias_v"] < 1.0


# The replica runs at Vds = VBIAS and the follower at 1.2 V, so the follower
# carries more than 18 replica currents. The added control block runs after
# the bench's own, which leaves the replica at code 31, and takes its first
# figures there.
def test_replica_ratio(idle):
    assert FINGERS < idle["ratio"] < 1.4 * FINGERS
