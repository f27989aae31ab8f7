# ============================================================================
# build.py    Icarus build and cocotb run of the logic
# ============================================================================
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
SOURCES = ["prbs_pkg.sv", "bit_sync.sv", "reset_sync.sv", "bus_sync.sv", "ring_counter.sv",
           "ones_count.sv", "word_monitor.sv", "prbs_gen.sv", "prbs_check.sv", "registers.sv",
           "sequencer.sv", "tuslock_logic.sv"]
TOP = "tuslock_logic"


class BuildError(RuntimeError):
    pass


def check_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BuildError("missing tool: " + ", ".join(missing))
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise BuildError(f"cocotb is not installed: {error}") from error


def build(build_dir):
    check_tools()
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel=TOP,
                 build_dir=build_dir, timescale=("1ns", "1fs"), always=True,
                 log_file=Path(build_dir) / "build.log")
    return runner


def run(runner, build_dir, module, testcase=None, extra_env=None, results="results.xml"):
    """Run one cocotb module; returns the path of its results file."""
    env = {"PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT)] + sys.path),
           "COCOTB_LOG_LEVEL": "WARNING", "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    env.update(extra_env or {})
    xml = Path(build_dir) / results
    if xml.exists():
        xml.unlink()
    runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, build_dir=build_dir,
                test_dir=build_dir, results_xml=str(xml), extra_env=env,
                log_file=Path(build_dir) / (Path(results).stem + ".log"))
    if not xml.exists():
        raise BuildError(f"simulation wrote no results ({module})")
    return xml
