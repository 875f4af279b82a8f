# ---------------------------------------------------------------------------
# test_open_netlist.py  The opened core joins back into olibuf_core
# ---------------------------------------------------------------------------

import os
from collections import Counter

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")

# pairs that the benches split, and the net each pair joins into
JOINS = {
    "inn_ota": "INN", "inn_pre": "INN",
    "g_pass": "G", "g_drive": "G",
    "dsw1": "sw1", "dsw1_n": "sw1_n", "dsw2": "sw2", "dsw2_n": "sw2_n",
}


def subcircuits(path):
    """Body lines of every .subckt in a file, continuation lines joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$")[0].rstrip()
            if not text or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation without a line")
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    result = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            result[current] = {"ports": words[2:], "body": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            result[current]["body"].append(words)
    return result


def elements(body, rename):
    """Instances and capacitors as (kind, cell or value, nodes)."""
    found = []
    for words in body:
        name = words[0].upper()
        if name.startswith("X"):
            nodes = tuple(rename(node) for node in words[1:-1])
            found.append(("X", words[-1], nodes))
        elif name.startswith("C"):
            found.append(("C", words[3], tuple(rename(node) for node in words[1:3])))
        else:
            raise ValueError(f"unexpected element {words[0]}")
    return found


def test_open_core_joins_into_core():
    core = subcircuits(os.path.join(ROOT, "cells", "olibuf_core.spice"))["olibuf_core"]
    opened = subcircuits(os.path.join(ROOT, "benches", "olibuf_open.inc"))["olibuf_open"]

    core_elements = elements(core["body"], lambda node: node)
    open_elements = elements(opened["body"], lambda node: JOINS.get(node, node))
    assert Counter(core_elements) == Counter(open_elements)

    joined_ports = []
    for port in opened["ports"]:
        joined = JOINS.get(port, port)
        if joined not in joined_ports:
            joined_ports.append(joined)
    assert joined_ports[:len(core["ports"])] == core["ports"]


def test_parser_refuses_a_stray_continuation(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("+ X1 a b cell\n")
    with pytest.raises(ValueError):
        subcircuits(str(path))


def test_budget_core_joins_into_core():
    core = subcircuits(os.path.join(ROOT, "cells", "olibuf_core.spice"))["olibuf_core"]
    budget = subcircuits(os.path.join(ROOT, "benches", "olibuf_budget.inc"))["olibuf_budget"]

    def rename(node):
        return "AVDD" if node.startswith("AVDD_") else node

    assert Counter(elements(core["body"], lambda node: node)) == Counter(elements(budget["body"], rename))
    assert budget["ports"][:len(core["ports"])] == core["ports"]
    assert all(port.startswith("AVDD_") for port in budget["ports"][len(core["ports"]):])
