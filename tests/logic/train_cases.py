import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles

from lane_cases import (CAL_FLAGS, CAL_WAIT, COMMAND, CTLE, FINAL, START, STATUS, TAPS, Lane, decode, tap_fields)

ADAPT = 5


@cocotb.test()
async def train_lane(dut):
    settings = json.loads(Path(os.environ["KALVEX_TRAIN_SETTINGS"]).read_text())
    lane = Lane(dut, Path(settings["params"]))
    await lane.power_up()

    # every register but the CTLE code and the scaled cal wait keeps its reset value
    await lane.configure({CTLE: settings["ctle"], CAL_WAIT: settings["cal_wait"]})
    await lane.write(COMMAND, START)

    # taps and level sampled on the bus while the adaptation runs
    trace = []
    first = lane.words
    adapt_start = None
    while True:
        await ClockCycles(dut.ckword, settings["trace_words"])
        status = await lane.read(STATUS)
        if status & 15 in FINAL:
            break
        if status & 15 == ADAPT:
            tap1, tap2, level = tap_fields(await lane.read(TAPS))
            if adapt_start is None:
                adapt_start = lane.words
            trace.append({"word": lane.words - adapt_start, "tap1": tap1, "tap2": tap2, "level": level})
        assert lane.words - first < settings["limit_words"], f"no final status after {settings['limit_words']} words"

    tap1, tap2, level = tap_fields(await lane.read(TAPS))
    status = await lane.read(STATUS)
    if adapt_start is not None:
        trace.append({"word": lane.words - adapt_start, "tap1": tap1, "tap2": tap2, "level": level})
    summary = {
        "ctle": await lane.read(CTLE), "tap1": tap1, "tap2": tap2, "level": level,
        "trim": await lane.trims(), "status": status, "cal_flags": await lane.read(CAL_FLAGS),
        "ports": decode(int(dut.codes.value)), "words": lane.words - first, "trace": trace,
    }
    dut._log.info(f"trained codes {({key: value for key, value in summary.items() if key != 'trace'})}")
    Path(settings["output"]).write_text(json.dumps(summary))
