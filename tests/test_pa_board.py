# ============================================================================
# test_pa_board.py        order and values of the PA board include
# ============================================================================

import math
import re
import sys
from collections import deque
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "pa_board.inc"
BENCHES = ("pa_sp", "pa_idle", "pa_kick")
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from pa_board_cases import CASES  # noqa: E402
from spice import SPICE_NUMBER  # noqa: E402

GROUND = "0"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Source node and die net of each pin. VSS returns to the board ground.
PINS = {"IN": ("rf_in", "in"), "OUT": ("rf_out", "out"), "VDD": ("vdd_board", "vdd"),
        "VSS": (GROUND, "vss")}

# "Architecture", Section 5.3: the package of every pin
BOND_NH   = 1.0
BOND_OHM  = 0.1
LEAD_PF   = 0.2
GROUND_NH = 0.1
Q_BOARD   = 12
F_Q       = 2.45e9


class BoardError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        return None
    sign = "-" if text.strip().startswith("-") else ""
    return float(sign + match[1] + (match[2] or "")) * SUFFIX.get((match[3] or "").lower(), 1.0)


def evaluate(text, params, where):
    """Value of a number or a {expression} over the .param values."""
    text = text.strip()
    value = spice_number(text)
    if value is not None:
        return value
    if not (text.startswith("{") and text.endswith("}")):
        raise BoardError(f"{where}: unparsed value '{text}'")
    expression = text[1:-1]
    for name in re.findall(r"[A-Za-z_]\w*", expression):
        if name not in params:
            raise BoardError(f"{where}: '{name}' is no parameter")
    if re.search(r"[^\w\s.+\-*/()]", expression):
        raise BoardError(f"{where}: unparsed expression '{expression}'")
    return float(eval(expression, {"__builtins__": {}}, dict(params)))


def read_include(text):
    """Parameters and elements (name, node, node, value) of a board include."""
    params = {}
    elements = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        where = f"line {number}"
        match = re.fullmatch(r"(?i)\.param\s+(\w+)\s*=\s*(\S+)", stripped)
        if match:
            params[match[1]] = evaluate(match[2], params, where)
            continue
        fields = stripped.split(None, 3)
        if not re.fullmatch(r"(?i)[rlc]\w*", fields[0]) or len(fields) != 4:
            raise BoardError(f"{where}: unparsed line '{stripped}'")
        if " " in fields[3] and not fields[3].startswith("{"):
            raise BoardError(f"{where}: unparsed line '{stripped}'")
        elements.append((fields[0], fields[1].lower(), fields[2].lower(),
                         evaluate(fields[3], params, where)))
    if not elements:
        raise BoardError("no element in the include")
    return params, elements


def is_package(name):
    return "pkg" in name.lower()


# ----------------------------------------------------------------------------
# Order check
# ----------------------------------------------------------------------------
# The series path of each pin runs from its source node to its die net
# without passing through ground. Along it no board element may follow a
# package element, and a pin needs at least one package element. Every other
# element hangs in a branch from one node of a path to ground: a board branch
# may hang only at or before the node where the package starts, a package
# branch only at or after it, and no board element may touch a die net.

def series_path(elements, start, end):
    """Elements and nodes of the shortest path from start to end."""
    links = {}
    for element in elements:
        name, a, b, _ = element
        links.setdefault(a, []).append((element, b))
        links.setdefault(b, []).append((element, a))
    previous = {start: None}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        if node == end:
            break
        if node == GROUND and node != start:
            continue
        for element, other in links.get(node, []):
            if other not in previous and (other != GROUND or other == end):
                previous[other] = (element, node)
                queue.append(other)
    if end not in previous:
        return None, None
    path, nodes = [], [end]
    node = end
    while previous[node]:
        element, node = previous[node]
        path.append(element)
        nodes.append(node)
    return path[::-1], nodes[::-1]


def branch(elements, node, path_nodes, used):
    """The elements reached from node without crossing a path node or ground."""
    found = []
    frontier = [node]
    seen = {node}
    while frontier:
        here = frontier.pop()
        for element in elements:
            if element in used or element in found or here not in element[1:3]:
                continue
            found.append(element)
            other = element[2] if element[1] == here else element[1]
            if other != GROUND and other not in path_nodes and other not in seen:
                seen.add(other)
                frontier.append(other)
    return found


def order_errors(elements):
    errors = []
    die_nets = {die for _, die in PINS.values()}
    used = set()
    paths = {}
    for pin, (source, die) in PINS.items():
        path, nodes = series_path(elements, source, die)
        if path is None:
            errors.append(f"{pin}: no path from {source} to the die net {die}")
            continue
        paths[pin] = (path, nodes)
        used.update(path)
        kinds = [is_package(element[0]) for element in path]
        if not any(kinds):
            errors.append(f"{pin}: no package element between {source} and {die}")
        for k in range(1, len(path)):
            if kinds[k - 1] and not kinds[k]:
                errors.append(f"{pin}: board element {path[k][0]} after package element {path[k - 1][0]}")

    for pin, (path, nodes) in paths.items():
        kinds = [is_package(element[0]) for element in path]
        start = kinds.index(True) if any(kinds) else len(path)
        for k, node in enumerate(nodes):
            if node == GROUND:
                continue
            hanging = branch(elements, node, set(nodes), used)
            used.update(hanging)
            for element in hanging:
                if is_package(element[0]) and k < start:
                    errors.append(f"{pin}: package element {element[0]} on the source side of the board network")
                if not is_package(element[0]) and (k > start or node in die_nets):
                    errors.append(f"{pin}: board element {element[0]} on the die side of the package")

    for element in elements:
        if not is_package(element[0]) and die_nets & set(element[1:3]):
            errors.append(f"board element {element[0]} touches a die net")
        if element not in used:
            errors.append(f"element {element[0]} belongs to no pin")
    return sorted(set(errors))


# ----------------------------------------------------------------------------
# Value check
# ----------------------------------------------------------------------------
# Each board inductor has its loss resistor in series through a node that
# nothing else touches.

def value_errors(elements):
    errors = []
    for name, a, b, value in elements:
        if not name.lower().startswith("l") or is_package(name):
            continue
        partners = []
        for node in (a, b):
            touching = [e for e in elements if node in e[1:3] and e[0] != name]
            if node != GROUND and len(touching) == 1 and touching[0][0].lower().startswith("r"):
                partners.append(touching[0])
        want = 2 * math.pi * F_Q * value / Q_BOARD
        if len(partners) != 1 or not math.isclose(partners[0][3], want, rel_tol=1e-6):
            errors.append(f"{name}: series R is not 2 pi 2.45 GHz L / 12 ({want:.4g} ohm)")

    wanted = {"l": BOND_NH * 1e-9, "r": BOND_OHM, "c": LEAD_PF * 1e-12}
    for name, a, b, value in elements:
        if not is_package(name):
            continue
        want = GROUND_NH * 1e-9 if name.lower() == "lpkg_vss" else wanted[name[0].lower()]
        if not math.isclose(value, want, rel_tol=1e-9):
            errors.append(f"{name}: {value:.4g}, not {want:.4g}")
    return errors


def check(text):
    _, elements = read_include(text)
    return order_errors(elements) + value_errors(elements)


def check_file(path):
    if not Path(path).is_file():
        raise BoardError(f"no board include {path}")
    return check(Path(path).read_text())


def variant(replacements):
    text = INCLUDE.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"case edit '{old}' does not match one line"
        text = text.replace(old, new)
    return text


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_include_passes():
    assert check_file(INCLUDE) == []


# Board values, H and F
BOARD = {"l_in": 0.435e-9, "c_in": 0.295e-12, "l_gate": 6.54e-9, "c_dc": 33e-12,
         "l_load": 4.21e-9, "c_out": 1.16e-12}


def test_include_values():
    params, elements = read_include(INCLUDE.read_text())
    for name, value in BOARD.items():
        assert params[name] == pytest.approx(value, rel=1e-9), name
    values = {name: value for name, _, _, value in elements}
    assert values["Rgate_brd"] == pytest.approx(8.3896, abs=1e-4)
    assert values["Rload_brd"] == pytest.approx(5.4007, abs=1e-4)
    assert values["Rin_brd"] == pytest.approx(0.55803, abs=1e-5)


@pytest.mark.parametrize("case", sorted(CASES))
def test_wrong_include_fails(case):
    replacements, words = CASES[case]
    text = variant(replacements)
    try:
        errors = check(text)
    except BoardError as error:
        errors = [str(error)]
    assert errors, f"{case} passed the order check"
    assert any(words in error for error in errors), errors


def test_missing_include_fails(tmp_path):
    with pytest.raises(BoardError, match="no board include"):
        check_file(tmp_path / "pa_board.inc")


def test_spice_numbers():
    assert spice_number("0.21n") == pytest.approx(0.21e-9)
    assert spice_number("4.67N") == pytest.approx(4.67e-9)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("1m") == pytest.approx(1e-3)
    assert spice_number("2.5e-3k") == pytest.approx(2.5)
    assert spice_number("-3p") == pytest.approx(-3e-12)
    assert spice_number("nine") is None


def test_empty_include_fails():
    with pytest.raises(BoardError, match="no element"):
        check("* nothing here\n")


# Every PA bench reads the include and places the PA on the die nets that
# the order check assumes. A pin may instead reach its die net through one
# voltage source, as the kick of pa_kick does at IN.
DIE_NETS = ["in", "vbias", "out", "vdd", "vss", "vdd"]


def pin_nets(deck):
    """The nets of the one PA instance of a deck, each taken back to the die
    net that a lone voltage source joins it to."""
    line = re.findall(r"(?mi)^X\w*\s+(.*\bpa)\s*$", deck)
    assert len(line) == 1, "one PA instance"
    sources = [fields[1:3] for fields in (row.split() for row in deck.splitlines())
               if fields and re.fullmatch(r"(?i)v\w*", fields[0]) and len(fields) >= 3]
    nets = []
    for net in line[0].split()[:6]:
        joined = [a if b == net else b for a, b in sources if net in (a, b)]
        nets.append(joined[0] if net not in DIE_NETS and len(joined) == 1 else net)
    return nets


@pytest.mark.parametrize("bench", BENCHES)
def test_benches_read_include(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert re.search(r"(?m)^\.include \$ROOT/benches/pa_board\.inc$", deck)
    assert pin_nets(deck) == DIE_NETS


def test_pin_on_another_net_fails():
    deck = "Xpa in_x vbias out vdd vss vdd pa\nRx in_x in 1\n"
    assert pin_nets(deck) != DIE_NETS
