# ==============================================================================
# logic_session.py  one cocotb run of the logic for the lane
# ==============================================================================

import json
import os
from pathlib import Path

import cocotb

from benches import logic_harness as harness
from model import plant, presets

SETTLE_PERIODS = 24


def _request():
    return json.loads(Path(os.environ["LOGIC_SESSION_IN"]).read_text())


def _answer(data):
    Path(os.environ["LOGIC_SESSION_OUT"]).write_text(json.dumps(data))


@cocotb.test()
async def session(dut):
    request = _request()
    params = plant.check_params(request["params"])
    if request["action"] == "train":
        await train(dut, params, request["iref_factor"])
    elif request["action"] == "launch":
        await launch(dut, params, request)
    else:
        raise ValueError(f"unknown action {request['action']!r}")


async def train(dut, params, iref_factor):
    slice_plant = plant.Plant(params, iref_factor=iref_factor)
    trace = harness.Trace()
    await harness.start(dut)
    harness.spawn(harness.drive_plant(dut, slice_plant, trace))
    await harness.configure(dut, params)
    periods = await harness.run_sequence(dut)
    found = await harness.results(dut)
    assert not trace.errors, trace.errors[:3]

    preset = int(params.get("ffe_preset", presets.OFF))
    await harness.write(dut, harness.FFE_PRESET, preset)
    taps = harness.unpack_taps(await harness.read(dut, harness.FFE))
    windows = harness.unpack_windows(await harness.read(dut, harness.READBACK_WINDOW))
    number, span = found["ratio"]
    _answer({
        "phase": found["phase"], "codes": found["codes"], "preset": preset, "taps": taps,
        "status": found["status"], "pass_mask": found["pass_mask"], "windows": windows,
        "full_scale": found["full_scale"], "ratio": number / span if span > 0 else 0.0,
        "full_scale_code": found["full_scale_code"], "swing": found["swing"],
        "periods": periods,
        "trace": {"decisions": trace.decisions, "readback": trace.readback,
                  "full_scale": trace.full_scale},
    })


async def launch(dut, params, request):
    await harness.start(dut)
    await harness.write(dut, harness.RETIMER_PHASE, request["phase"])
    await harness.write(dut, harness.LEVEL_CODE, harness.pack_codes(request["codes"]))
    await harness.write(dut, harness.FFE_PRESET, request["preset"])
    await harness.write(dut, harness.FULL_SCALE_CODE, request["full_scale_code"])
    await harness.table_loaded(dut)
    await harness.write(dut, harness.CONTROL, 1 | harness.SOURCES[request["source"]] << 1)
    await harness.cycles(dut, SETTLE_PERIODS)
    log = harness.Record()
    await harness.record(dut, log, request["periods"])
    _answer({"vectors": [f"{v:020x}" for v in log.vectors]})
