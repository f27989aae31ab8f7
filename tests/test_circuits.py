# ============================================================================
# test_circuits.py    only kit devices and marked wire loads in circuits/
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICE = re.compile(r"^sky130_fd_pr__(nfet|pfet|res|cap)_\w+$")
WIRE_NOTE = "$ wire estimate"


def logical_lines(text):
    """Element lines with continuations joined, as (line number, text, comment)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body, _, comment = stripped.partition("$")
        body = body.strip()
        if body.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: a continuation with nothing before it")
            first, previous, note = lines[-1]
            lines[-1] = (first, previous + " " + body[1:].strip(), note or comment.strip())
            continue
        lines.append((number, body, comment.strip()))
    return lines


def defined_subcircuits(paths):
    names = set()
    for path in paths:
        for _, body, _ in logical_lines(path.read_text()):
            words = body.split()
            if words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return names


def faults(text, subcircuits):
    found = []
    for number, body, comment in logical_lines(text):
        words = body.split()
        head = words[0]
        kind = head[0].upper()
        if head.lower() in (".subckt", ".ends"):
            continue
        if kind == "X":
            targets = [word for word in words[1:] if "=" not in word]
            if not targets:
                found.append(f"line {number}: subcircuit call without a name")
                continue
            target = targets[-1]
            if not (KIT_DEVICE.match(target) or target.lower() in subcircuits):
                found.append(f"line {number}: {target} is neither a kit device nor a block")
        elif kind == "C" and head.upper().startswith("CW") and ("$ " + comment) == WIRE_NOTE:
            continue
        else:
            found.append(f"line {number}: {head} is not a kit device, block or marked wire load")
    return found


def circuit_files():
    files = sorted((ROOT / "circuits").glob("*.spice"))
    if not files:
        raise FileNotFoundError("circuits/ holds no .spice file")
    return files


def test_every_circuit_is_kit_devices_only():
    files = circuit_files()
    subcircuits = defined_subcircuits(files)
    problems = {path.name: faults(path.read_text(), subcircuits) for path in files}
    problems = {name: found for name, found in problems.items() if found}
    assert not problems, problems


def test_the_twelve_blocks_and_the_top_are_there():
    names = {path.stem for path in circuit_files()}
    blocks = {"rx_term", "ctle", "bias", "edge_det", "pulse_gen", "ring_stage", "ring", "ring_dac",
              "clkbuf", "slicer", "vote", "retimer", "deser", "lane"}
    assert blocks <= names, sorted(blocks - names)


def subcircuit_devices(text, name):
    """Element lines of one subcircuit, keyed by element name."""
    devices, inside = {}, False
    for _, body, _ in logical_lines(text):
        words = body.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            devices[words[0]] = " ".join(words[1:])
    if not devices:
        raise ValueError(f"no subcircuit {name} with devices")
    return devices


def test_injected_stage_is_the_delay_cell_but_for_its_tail():
    stage = subcircuit_devices((ROOT / "circuits" / "ring_stage.spice").read_text(), "ring_stage")
    injected = subcircuit_devices((ROOT / "circuits" / "ring.spice").read_text(), "ring_stage_injected")
    assert set(stage) == set(injected)
    differ = sorted(name for name in stage if stage[name] != injected[name])
    assert differ == ["XMT"]


def test_missing_subcircuit_is_refused():
    with pytest.raises(ValueError):
        subcircuit_devices(".subckt other a b\nXM1 a b a a sky130_fd_pr__nfet_01v8\n.ends\n", "ring_stage")


CASES = ROOT / "tests" / "cases" / "netlists"


@pytest.mark.parametrize("name, expected", [
    ("clean.spice", 0),
    ("behavioural.spice", 4),
    ("unmarked_cap.spice", 2),
])
def test_checker_on_written_cases(name, expected):
    text = (CASES / name).read_text()
    subcircuits = defined_subcircuits([CASES / name])
    assert len(faults(text, subcircuits)) == expected


def test_continuation_without_element_is_refused():
    with pytest.raises(ValueError):
        logical_lines("+ w=1 l=1\n")


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        circuit_files()
