import json
import os
from pathlib import Path

import cocotb

from harness import STATE_NAMES, Bench, status_fields
from plant import load_params, reach_counts


@cocotb.test(timeout_time=500, timeout_unit="us")
async def cold_start(dut):
    params = load_params(os.environ["BLOQUAD_PLANT"])
    output = Path(os.environ["BLOQUAD_COLDSTART_RESULT"])
    bench = Bench(dut, params)
    await bench.start()

    settings = {
        "icp_code": bench.plant.icp_code,
        "long_final": int(params.get("long_final", 1)),
        "reach": int(params.get("reach", reach_counts(params))),
    }
    code, result = await bench.bring_up(**settings)
    fields = status_fields(result.status)
    record = {
        "code": code,
        "code_name": bench.bringup.code_name(code),
        "state": STATE_NAMES[fields["state"]],
        "band": result.band,
        "count": result.count,
        "settings": settings,
        "lock_us": bench.lock_us() if code == 0 else None,
        "vctrl": bench.plant.vctrl,
        "trace": bench.apb.trace,
        "history": bench.harness.history,
        "started_us": bench.started_us,
    }
    output.write_text(json.dumps(record, indent=1))
