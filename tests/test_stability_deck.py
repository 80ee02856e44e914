import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the stability deck breaks the buffer's feedback wire at its inverting input
BROKEN_PIN = ("xota", 4, "feedback")


def instances(text, ground):
    """Instance name to (nodes, subcircuit) of the X lines, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = ["vss" if word == ground else word.lower() for word in words[1:-1]]
        found[words[0].lower()] = (nodes, words[-1].lower())
    return found


def top_level():
    text = (ROOT / "ip" / "algebraicref.spice").read_text()
    body = text.split(".subckt algebraicref", 1)[1].split(".ends", 1)[0]
    return instances(body.split("\n", 1)[1], "vss")


def stability_deck():
    text = (ROOT / "benches" / "stability.sp").read_text()
    return instances(text, "0")


def test_stability_deck_wires_the_top_level_with_the_loop_broken():
    top, deck = top_level(), stability_deck()
    assert set(deck) == set(top)
    name, pin, node = BROKEN_PIN
    for instance, (nodes, cell) in top.items():
        expected = list(nodes)
        if instance == name:
            expected[pin] = node
        assert deck[instance] == (expected, cell), instance


def test_a_rewired_top_level_is_seen():
    deck = stability_deck()
    top = top_level()
    nodes, cell = top["xcore"]
    top["xcore"] = (nodes[:1] + ["vdd"] + nodes[2:], cell)
    assert deck["xcore"] != top["xcore"]


def test_continuation_lines_are_joined():
    found = instances("xa a b\n+ c d cell\n* note\nR1 a b 1k\n", "0")
    assert found == {"xa": (["a", "b", "c", "d"], "cell")}
