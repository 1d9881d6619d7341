import json
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import ClockCycles

from lane_cases import (ADAPT_TIMEOUT, CAL_WAIT, CAL_WINDOW, COMMAND, LMS_SETTLE, LMS_STEP, READY, SCAN,
                        SCAN_BITS, SCAN_RESULT, STATUS, TAPS, Lane, field, scan_tallies, tap_fields)

SCAN_BITS_RESET = 100000
# bits that the scan's own tally may leave out at a step, the words skipped and in flight
TALLY_SLACK = 128
TALLY_FULL = 65535


def visited(visits, summary):
    """Misses and bits at each code of each sign, from the runs of one threshold before, during and after the scan.

    The threshold sits at the data level before and after the scan, so the
    runs at each end are dropped, unless the level is code 1, where the run
    before the scan joins the scan's own first step.
    """
    runs = list(visits)
    while runs and runs[0][0] != 1:
        runs.pop(0)
    while runs and runs[-1][0] != -summary["stop_neg"]:
        runs.pop()
    expected = list(range(1, summary["stop_pos"] + 1)) + [-code for code in range(1, summary["stop_neg"] + 1)]
    assert [run[0] for run in runs] == expected, f"scanned codes {[run[0] for run in visits]}"

    found = {}
    for sign, name in ((1, "pos"), (-1, "neg")):
        steps = [run for run in runs if np.sign(run[0]) == sign]
        found[f"bits_by_code_{name}"] = [run[1] for run in steps]
        found[f"misses_by_code_{name}"] = [run[2] for run in steps]

        # the logic's tallies at the first miss and past it count a little less than the receiver made
        clean, stop = summary[f"clean_{name}"], summary[f"stop_{name}"]
        for code, tally in zip((clean + 1, clean + 2, stop), summary[f"misses_{name}"]):
            if code > stop:
                continue
            seen = steps[code - 1][2]
            assert seen - TALLY_SLACK <= tally <= seen or tally == TALLY_FULL <= seen, (sign * code, tally, seen)
        assert all(run[1] >= summary["bits"] for run in steps), f"a step of fewer than {summary['bits']} bits"
    return found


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
    tap1, tap2, level = tap_fields(await lane.read(TAPS))

    # misses and bits at each threshold the receiver decided with, one entry a run of one code
    visits = []
    recording = True

    def record(codes, data, error):
        if not recording:
            return
        if not visits or visits[-1][0] != codes["threshold"]:
            visits.append([codes["threshold"], 0, 0])
        visits[-1][1] += data.size
        visits[-1][2] += int(np.count_nonzero(data != error))

    lane.listeners.append(record)
    await lane.write(COMMAND, SCAN)

    async def scan_done():
        return True if await lane.read(STATUS) & 0x40 else None

    await lane.wait_for(scan_done, 2 * 64 * (SCAN_BITS_RESET // 16 + 8), poll_words=256)
    await ClockCycles(dut.ckword, 2)
    recording = False
    result = await lane.read(SCAN_RESULT)
    trims = await lane.trims()
    tallies = await scan_tallies(lane)
    summary = {
        "bits": await lane.read(SCAN_BITS),
        "tap1": tap1, "tap2": tap2, "level": level,
        "clean_pos": field(result, 0), "clean_neg": field(result, 1),
        "stop_pos": field(result, 2), "stop_neg": field(result, 3),
        "misses_pos": tallies[0], "misses_neg": tallies[1], "trims": trims,
    }
    summary.update(visited(visits, summary))
    dut._log.info(f"scan result {summary}")
    Path(settings["output"]).write_text(json.dumps(summary))
