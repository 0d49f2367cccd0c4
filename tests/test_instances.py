"""Keys of every kit-device instance in the netlists and testbenches.

ngspice drops an unknown key on the X line of a kit device with no message, and LVS compares only
W and L, so a misspelt ad, as, pd or ps leaves a junction area at zero in silence.
"""

import re

import pytest

from eupnea.run import ROOT

CASES = ROOT / "tests" / "cases"
FOLDERS = ("spice", "bench", "model")

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
MOSFET_KEYS = {"w", "l", "ad", "as", "pd", "ps", "nf", "mult"}
MOSFET_NEEDS = {"w", "l", "ad", "as", "pd", "ps"}
PASSIVE_KEYS = {
    "sky130_fd_pr__res_high_po": {"w", "l", "m", "mult"},
    "sky130_fd_pr__cap_mim_m3_1": {"w", "l", "m", "mult"},
}


def statements(text):
    """Instance statements of a deck, continuation lines joined, comments and control blocks dropped."""
    joined, control = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif stripped.startswith("+"):
            if not joined:
                raise ValueError(f"continuation with nothing before it: {raw}")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def kit_instances(text):
    """(instance, device, {key: value}) for every X line that names a kit device."""
    found = []
    for line in statements(text):
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        if not plain or not plain[-1].startswith("sky130_fd_pr__"):
            continue
        values = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                if not key or not value:
                    raise ValueError(f"{tokens[0]}: key or value missing in '{token}'")
                values[key.lower()] = value
        found.append((tokens[0], plain[-1], values))
    return found


def problems(text):
    """Every instance key outside its device's own set, every MOSFET missing a size or junction key,
    and every kit device that the check does not know."""
    found = []
    for instance, device, values in kit_instances(text):
        if MOSFET.match(device):
            allowed, needed = MOSFET_KEYS, MOSFET_NEEDS
        elif device in PASSIVE_KEYS:
            allowed, needed = PASSIVE_KEYS[device], {"w", "l"}
        else:
            found.append(f"{instance}: {device} has no key set here")
            continue
        found += [f"{instance}: unknown key {key}" for key in sorted(set(values) - allowed)]
        found += [f"{instance}: no {key}" for key in sorted(needed - set(values))]
    return found


def netlists():
    paths = [path for folder in FOLDERS for pattern in ("*.sp", "*.spice")
             for path in sorted((ROOT / folder).rglob(pattern))]
    assert len(paths) > 20
    return paths


def test_every_netlist_has_known_keys():
    found, counted = [], 0
    for path in netlists():
        text = path.read_text()
        counted += len(kit_instances(text))
        found += [f"{path.relative_to(ROOT)}: {problem}" for problem in problems(text)]
    assert not found, "\n".join(found)
    assert counted > 300


def test_misspelt_keys_are_found():
    found = problems((CASES / "misspelt_instance_keys.sp").read_text())
    assert found == [
        "XMN: unknown key add",
        "XMN: no ad",
        "XMP: unknown key wx",
        "XMP: no w",
        "XR: no w",
    ]


def test_continuation_and_control_block():
    text = "title\nXM1 A B C D sky130_fd_pr__nfet_01v8 W=1 L=1\n+ ad=1 as=1 pd=1 ps=1 nrd=0\n" \
           ".control\nXM2 A B C D sky130_fd_pr__nfet_01v8 bogus=1\n.endc\n"
    assert problems(text) == ["XM1: unknown key nrd"]


def test_unknown_kit_device_fails():
    assert problems("title\nXQ1 C B E sky130_fd_pr__npn_05v5 area=1\n") == ["XQ1: sky130_fd_pr__npn_05v5 has no key set here"]


@pytest.mark.parametrize("text", ["+ W=1\nXM1 A B C D sky130_fd_pr__nfet_01v8 W=1 L=1\n",
                                  "title\nXM1 A B C D sky130_fd_pr__nfet_01v8 W= L=1\n"])
def test_garbled_line_fails(text):
    with pytest.raises(ValueError):
        problems(text)
