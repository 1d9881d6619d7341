import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles

from lane_cases import (ADAPT_TIMEOUT, CAL_WAIT, CAL_WINDOW, COMMAND, LMS_SETTLE, LMS_STEP, READY, SCAN,
                        SCAN_BITS, SCAN_RESULT, STATUS, TAPS, Lane, field, scan_tallies)

SCAN_BITS_RESET = 100000


@cocotb.test()
async def margin_scan_eye(dut):
    params_path = Path(os.environ["KALVEX_SCAN_PARAMS"])
    settings = json.loads(os.environ["KALVEX_SCAN_SETTINGS"])
    lane = Lane(dut, params_path)
    await lane.power_up()
    assert await lane.read(SCAN_BITS) == SCAN_BITS_RESET

    changes = {CAL_WAIT: settings["cal_wait"], CAL_WINDOW: 256, LMS_STEP: 64, LMS_SETTLE: 4096,
               ADAPT_TIMEOUT: 1048576}
    status = await lane.bring_up(changes, limit_words=4 * settings["cal_wait"] + 400000,
                                 ctle=lane.params["ctle"])
    assert status == READY, f"bring-up ended in status {status}"
    taps = await lane.read(TAPS)

    await lane.write(COMMAND, SCAN)

    async def scan_done():
        return True if await lane.read(STATUS) & 0x40 else None

    await lane.wait_for(scan_done, 2 * 64 * (SCAN_BITS_RESET // 16 + 8), poll_words=256)
    await ClockCycles(dut.ckword, 2)
    result = await lane.read(SCAN_RESULT)
    trims = await lane.trims()
    tallies = await scan_tallies(lane)
    summary = {
        "bits": await lane.read(SCAN_BITS),
        "tap1": field(taps, 0), "tap2": field(taps, 1), "level": field(taps, 2),
        "clean_pos": field(result, 0), "clean_neg": field(result, 1),
        "stop_pos": field(result, 2), "stop_neg": field(result, 3),
        "misses_pos": tallies[0], "misses_neg": tallies[1], "trims": trims,
    }
    dut._log.info(f"scan result {summary}")
    Path(settings["output"]).write_text(json.dumps(summary))
