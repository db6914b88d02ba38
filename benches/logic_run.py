# ==============================================================================
# logic_run.py  the transmitter logic in Icarus, for benches and the lane
# ==============================================================================

import json
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from model import plant

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TOP = "tx_logic"
SESSION_MODULE = "benches.logic_session"
SEED = 1

# Status bits
BIAS_SETTLED  = 1 << 0
PHASE_TRAINED = 1 << 2
TRIM_DONE     = 1 << 4
SWING_SET     = 1 << 8
SWING_FLAG    = 1 << 9
TRAINED       = BIAS_SETTLED | SWING_SET | PHASE_TRAINED | TRIM_DONE


class LogicSimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise LogicSimulationError(f"no SystemVerilog sources in {RTL}")
    return sources


def _runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicSimulationError("Icarus Verilog (iverilog, vvp) is not on PATH")
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(folder):
    """Compile the RTL for cocotb in folder. Returns the runner."""
    runner = _runner()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=folder,
                     build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise LogicSimulationError(f"RTL build failed ({error}), see {folder / 'build.log'}") from None
    return runner


def run_cases(runner, module, folder, test_dir=ROOT, env=None, testcase=None):
    """Run a cocotb module. Returns [(case, passed, message)] from its results file."""
    folder = Path(folder).resolve()
    results = folder / f"{module.rsplit('.', 1)[-1]}.xml"
    if results.exists():
        results.unlink()
    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    added = [str(p) for p in (ROOT, Path(test_dir)) if str(p) not in sys.path]
    sys.path[:0] = added
    try:
        runner.test(hdl_toplevel=TOP, test_module=module, build_dir=folder, test_dir=folder,
                    extra_env=dict(env or {}), results_xml=str(results), testcase=testcase,
                    seed=SEED, log_file=folder / f"{module.rsplit('.', 1)[-1]}.log")
    except SystemExit as error:
        raise LogicSimulationError(f"simulation of {module} exited with {error.code}") from None
    finally:
        for path in added:
            sys.path.remove(path)
    return read_results(results)


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise LogicSimulationError(f"cocotb wrote no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicSimulationError(f"results file {path} is garbled ({error})") from None
    cases = []
    for case in tree.iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = "" if failure is None else (failure.get("message") or failure.text or "failed")
        cases.append((case.get("name"), failure is None, message.strip()))
    if not cases:
        raise LogicSimulationError(f"results file {path} holds no test case")
    return cases


# ------------------------------------------------------------------------------
# Lane interface
# ------------------------------------------------------------------------------

@dataclass
class Training:
    phase: int
    level_codes: tuple
    preset: int
    taps: tuple
    status: int
    pass_mask: int
    full_scale: int
    ratio: float
    full_scale_code: int
    swing_measured: tuple = ()
    windows: tuple = ()       # readback_window after training, s = 0 to 3
    trace: dict = field(default_factory=dict, repr=False)

    @property
    def trained(self):
        return self.status == TRAINED

    @property
    def swing_set(self):
        return bool(self.status & SWING_SET)

    @property
    def swing_flagged(self):
        return bool(self.status & SWING_FLAG)


def _session(params, request, folder):
    folder = Path(folder).resolve() if folder else Path(tempfile.mkdtemp(prefix="orodac_logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    params = plant.check_params(params)
    request_path = folder / "session_in.json"
    answer_path = folder / "session_out.json"
    request_path.write_text(json.dumps({"params": params, **request}))
    if answer_path.exists():
        answer_path.unlink()
    runner = build(folder)
    cases = run_cases(runner, SESSION_MODULE, folder,
                      env={"LOGIC_SESSION_IN": str(request_path),
                           "LOGIC_SESSION_OUT": str(answer_path)})
    failed = [f"{name}: {message}" for name, passed, message in cases if not passed]
    if failed:
        raise LogicSimulationError("logic session failed: " + "; ".join(failed))
    if not answer_path.is_file():
        raise LogicSimulationError(f"logic session wrote no answer {answer_path}")
    return json.loads(answer_path.read_text())


def train(params, iref_factor=1.0, folder=None):
    """Bias check, swing trim, phase training and level trim of the RTL on a corner.

    Returns a Training with the retimer phase, level codes, full-scale
    code, the FFE preset the model chose (params["ffe_preset"], 0 when
    absent) and its taps, the status register, the swing step's first
    and last readings and a trace of the readback, comparator decisions and
    full-scale codes.
    """
    answer = _session(params, {"action": "train", "iref_factor": iref_factor}, folder)
    return Training(phase=answer["phase"], level_codes=tuple(answer["codes"]),
                    preset=answer["preset"], taps=tuple(answer["taps"]),
                    status=answer["status"], pass_mask=answer["pass_mask"],
                    full_scale=answer["full_scale"], ratio=answer["ratio"],
                    full_scale_code=answer["full_scale_code"],
                    swing_measured=tuple(answer["swing"]), windows=tuple(answer["windows"]),
                    trace=answer["trace"])


def launch_words(params, result, periods, source="prbs7", folder=None):
    """Launch vectors of the RTL, one 80-bit integer a load period.

    The logic is loaded with the phase, level codes, full-scale code and
    preset of result and sends source ("prbs7", "prbs15") from its own
    generator. Bit cell*16 + stream*4 + input of vector m is the bit that
    the launch flops hold in window (m, input), cell 0 being the weight-16
    cell. Inputs 0 and 1 of vector m are captured on the ld180 before ld0
    of period m, inputs 2 and 3 on that ld0. The vectors start with the
    first period whose every window carries the source; the bits are
    logical, before any inversion of the launch flops.
    """
    if source not in ("prbs7", "prbs15"):
        raise ValueError(f"source must be prbs7 or prbs15, got {source!r}")
    if not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a positive integer, got {periods!r}")
    request = {"action": "launch", "source": source, "periods": periods,
               "phase": result.phase, "codes": list(result.level_codes),
               "preset": result.preset, "full_scale_code": result.full_scale_code}
    answer = _session(params, request, folder)
    return [int(vector, 16) for vector in answer["vectors"]]


def decode_codes(vectors, phase):
    """DAC codes in symbol order from launch vectors sent at one retimer phase.

    The window shift of phase s is undone, and the first group, which the
    shifted streams take from before the first vector, is dropped.
    """
    codes = {}
    for period, vector in enumerate(vectors):
        for window in range(4):
            for stream in range(4):
                group = 4 * period + window - plant.window_shift(stream, phase)
                codes[4 * group + stream] = plant.code_of_vector(vector, window, stream)
    return [codes[i] for i in range(4, 16 * len(vectors) - 4)]
