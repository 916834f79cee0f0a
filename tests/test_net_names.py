# ------------------------------------------------------------------------------
# test_net_names.py           nets of a subcircuit that differ only in case
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlists"

# nodes of each element, by its first letter
TWO_NODES  = set("rcldvib")
FOUR_NODES = set("meg")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"'[^']*'", "''", raw.split("$")[0]).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element_nodes(words):
    letter = words[0][0].lower()
    if letter == "x":
        positional = [word for word in words[1:] if "=" not in word]
        return positional[:-1]
    if letter in TWO_NODES:
        return words[1:3]
    if letter in FOUR_NODES:
        return words[1:5]
    raise NetlistError(f"element {words[0]} of an unknown kind")


def case_clashes(text):
    # every subcircuit's nets that are the same net to SPICE but written apart
    clashes = {}
    name, nets = None, set()
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f".subckt {words[1]} inside {name}")
            name, nets = words[1], {word for word in words[2:] if "=" not in word}
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends with no .subckt")
            by_lower = {}
            for net in nets:
                by_lower.setdefault(net.lower(), set()).add(net)
            spellings = sorted(sorted(group) for group in by_lower.values() if len(group) > 1)
            if spellings:
                clashes[name] = spellings
            name = None
        elif name is not None and not keyword.startswith("."):
            nets.update(element_nodes(words))
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return clashes


def lane_netlists():
    paths = sorted((ROOT / "spice").glob("*.spice")) + sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not any(path.parent.name == "xschem" for path in paths):
        raise NetlistError("no cell netlists in build/xschem; run make netlists first")
    return paths


# ------------------------------------------------------------------------------
# Known cases
# ------------------------------------------------------------------------------

def test_route_named_as_its_pin_is_found():
    clashes = case_clashes((CASES / "case_clash.spice").read_text())
    assert clashes == {"route_pair": [["IN", "in"]]}


def test_route_named_apart_passes():
    assert case_clashes((CASES / "case_apart.spice").read_text()) == {}


def test_subcircuit_without_ends_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        case_clashes((CASES / "case_unended.spice").read_text())


def test_unknown_element_fails():
    with pytest.raises(NetlistError, match="unknown kind"):
        case_clashes(".subckt one A B\nq1 A B 0 npn\n.ends\n")


# ------------------------------------------------------------------------------
# The lane's subcircuits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", lane_netlists(), ids=lambda path: path.name)
def test_lane_nets_differ_in_more_than_case(path):
    assert case_clashes(path.read_text()) == {}
