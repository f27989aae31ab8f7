# ============================================================================
# spice.py    ngspice runs for the lane benches
# ============================================================================
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np


class SimError(RuntimeError):
    pass


ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"fatal", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"^\s*\S+\s+failed!?\s*$", re.IGNORECASE),
    re.compile(r"measure .* failed", re.IGNORECASE),
]

MEAS_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def environment():
    """Header and cell netlist that signoff hands a command bench."""
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key, "")
        if not value:
            raise SimError(f"${key} is not set; run the bench through signoff")
        paths[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[key].is_file():
            raise SimError(f"${key} names {paths[key]}, which is not a file")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD", "")
    try:
        return float(value)
    except ValueError:
        raise SimError(f"$SIGNOFF_VDD is {value!r}, not a number") from None


def deck_text(title, header, netlist, body, includes=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines.append(body.strip())
    if not lines[-1].rstrip().endswith(".end"):
        lines.append(".end")
    return "\n".join(lines) + "\n"


def check_log(text, name):
    for line in text.splitlines():
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise SimError(f"{name}: ngspice reported: {line.strip()}")


def parse_measures(text):
    values = {}
    for line in text.splitlines():
        match = MEAS_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run(name, body, workdir, header, netlist, includes=(), expect=(), timeout=3600):
    """Write and run one deck; return its printed measures.

    The body carries its own .control block, which must start with
    'set num_threads=1' and end with 'quit'.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text(name, header, netlist, body, includes))
    before = _children_cpu()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{name}: ngspice ran past {timeout} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    # CPU seconds of each deck, for the bench's time table
    with (workdir / "cpu_seconds.txt").open("a") as handle:
        handle.write(f"{name} {_children_cpu() - before:.1f}\n")
    if result.returncode != 0:
        raise SimError(f"{name}: ngspice exited {result.returncode}; see {log}")
    check_log(text, name)
    values = parse_measures(text)
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimError(f"{name}: no value printed for {', '.join(missing)}; see {log}")
    return values


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    if not names:
        raise SimError(f"{path} is empty")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise SimError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


class Sim:
    """One bench's header, cell netlist and run folder."""

    def __init__(self, header, netlist, workdir, includes=()):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.workdir = Path(workdir)
        self.includes = tuple(includes)

    @classmethod
    def from_environment(cls, includes=()):
        header, netlist, workdir = environment()
        return cls(header, netlist, workdir, includes)

    def run(self, name, body, expect=(), timeout=3600):
        return run(name, body, self.workdir, self.header, self.netlist, self.includes, expect, timeout)

    def table(self, filename):
        return read_table(self.workdir / filename)
