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
IQ_NOMINAL = 2.895
FINGERS    = 26
DAC_MW     = 0.4


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        found[name] = float(value)
    return found


def finger_names(netlist):
    """ngspice names of the follower fingers XM1[k] of the follower cell,
    which the PA places as its instance XM1."""
    _, body = spice.subcircuit(netlist, "pa")
    assert any(re.match(r"(?i)XM1\s.*\srfnmos_iso_w5_nf26\s*$", line) for line in body)
    _, cell = spice.subcircuit(netlist, "rfnmos_iso_w5_nf26")
    fingers = sorted(int(k) for k in re.findall(r"(?mi)^XM1\[(\d+)\]\s", "\n".join(cell)))
    return [f"n.xpa.xm1.xm1[{k}].nsg13_lv_nmos" for k in fingers]


# ngspice reads the brackets of XM1[k] as a parameter index in an @ vector,
# so each finger's drain current is printed by show, one finger at a time.
def finger_probe(names, label):
    return "\n".join([f"echo {label}"] + [f"show {name} : ids" for name in names])


def finger_currents(text, label, names):
    """Drain currents in A of the fingers shown after the echo of label."""
    section = text.split(f"\n{label}\n", 1)[1]
    devices = re.findall(r"(?m)^\s*device\s+(\S+)\s*$", section)[:len(names)]
    currents = re.findall(r"(?m)^\s*ids\s+(\S+)\s*$", section)[:len(names)]
    assert len(currents) == len(names), f"{label}: {len(currents)} finger currents"
    for device, name in zip(devices, names, strict=True):
        assert name.startswith(device), (device, name)
    return [float(current) for current in currents]


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def idle(tmp_path_factory):
    if not NETLIST.is_file():
        subprocess.run(["make", "build/netlist/pa.spice"], cwd=ROOT, check=True)
    names = finger_names(NETLIST)
    assert len(names) == FINGERS
    body = spice.bench_body("pa_idle")
    extra = f"""
.control
op
let irep = @frep[gain] * i(vref_sense)
let ratio = -i(vvdd) / irep
let irep_ua_code31 = 1e6 * irep
let ivrep_ua_code31 = -1e6 * i(vrep)
print ratio irep_ua_code31 ivrep_ua_code31
{finger_probe(names, "fingers_code31")}
let gain_code16 = @frep[gain] * 86 / 101
alter @frep[gain] = gain_code16
op
{finger_probe(names, "fingers_code16")}
.endc
"""
    body = body.replace("\n.end\n", extra + "\n.end\n")
    folder = tmp_path_factory.mktemp("pa_idle")
    stdout = spice.ngspice(folder, HEADER + body)
    found = figures(stdout)
    found["id_ma_code31"] = 1e3 * sum(finger_currents(stdout, "fingers_code31", names))
    found["id_ma"] = 1e3 * sum(finger_currents(stdout, "fingers_code16", names))
    return found


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_nominal_current(idle):
    assert idle["iq_ma"] == pytest.approx(IQ_NOMINAL, abs=0.03)


# pdc_pa_mw comes from the current of the supply source, and pdc_mw adds the
# DAC's 0.4 mW. The second source is the follower's drain current summed
# over the fingers from the device at codes 16 and 31, times the 1.2 V of
# the supply, and a hand figure of 1.2 V times the chosen nominal current.
def test_power_against_the_device(idle):
    assert idle["pdc_pa_mw"] == pytest.approx(1.2 * idle["id_ma"], rel=1e-3)
    assert idle["pdc_mw"] - DAC_MW == pytest.approx(1.2 * idle["id_ma"], rel=1e-3)
    assert idle["pdc_mw_code31"] - DAC_MW == pytest.approx(1.2 * idle["id_ma_code31"], rel=1e-3)
    assert idle["pdc_pa_mw"] == pytest.approx(1.2 * IQ_NOMINAL, rel=0.012)


def test_codes_in_order(idle):
    assert idle["iq_ma_code0"] < idle["iq_ma"] < idle["iq_ma_code31"]
    assert 0.2 < idle["vbias_v"] < 1.0


# The replica runs at Vds = VBIAS and the follower at 1.2 V, so the follower
# carries more than 26 replica currents. The replica current is the gain of
# Frep times the reference current, which Vrep supplies. The added control
# block runs after the bench's own, which leaves the replica at code 31, and
# takes its first figures there.
def test_replica_ratio(idle):
    assert idle["irep_ua_code31"] == pytest.approx(idle["ivrep_ua_code31"], rel=1e-5)
    assert FINGERS < idle["ratio"] < 1.4 * FINGERS
