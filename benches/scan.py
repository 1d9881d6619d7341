import json
import os
import sys
from pathlib import Path

from scipy.special import ndtri

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from kalvex import blocks, measure, model, ngspice, training  # noqa: E402
from logic_runner import run  # noqa: E402

PROBABILITY = 1e-5
CODES = 63
TALLY_FULL = 65535
# the logic counts a step in whole words, at least WINDOW_MIN of them
WORD = 16
WINDOW_MIN = 16


def counted_bits(bits):
    """Bits of both halves over which the logic counts the misses of one step."""
    return WORD * max(-(-bits // WORD), WINDOW_MIN)


def edge_code(clean, stop, misses, bits, probability=PROBABILITY):
    """Threshold code at which the miss rate reaches the probability, from one sign of the scan.

    Near a noise-limited edge the inverse normal of the miss rate is about
    straight in the threshold, while its logarithm is curved. The line
    through the inverse normal of the rates at the first missed code and
    the next is followed to the inverse normal of the probability.
    """
    if not 0 < clean < CODES or stop != min(clean + 3, CODES):
        raise ValueError(f"a scan that stops at {stop} with {clean} clean has no edge to fit")
    counts = [int(count) for count in misses[:stop - clean]]
    if len(counts) != stop - clean or len(counts) < 2:
        raise ValueError(f"miss counts {misses} give no two codes past the last clean code {clean}")
    if max(counts) >= TALLY_FULL:
        raise ValueError(f"a miss count saturated in {counts}")
    first, second = counts[:2]
    total = counted_bits(bits)
    if first < 1:
        raise ValueError(f"miss counts {counts} hold no miss at the first missed code {clean + 1}")
    if second == 0:
        raise ValueError(f"miss counts {counts} fall to zero at code {clean + 2}")
    if second <= first:
        raise ValueError(f"miss counts {counts} do not rise from code {clean + 1} to {clean + 2}")
    if second >= total:
        raise ValueError(f"miss counts {counts} reach the {total} bits of a step")
    low, high = ndtri(first / total), ndtri(second / total)
    return clean + 1 + (ndtri(probability) - low) / (high - low)


def scanned_codes(result):
    """Eye height in threshold codes, the fitted edges of both signs added."""
    for key in ("bits", "clean_pos", "clean_neg", "stop_pos", "stop_neg"):
        if not isinstance(result.get(key), int):
            raise ValueError(f"the scan result lacks {key}")
    for key in ("misses_pos", "misses_neg"):
        if not isinstance(result.get(key), list) or not all(isinstance(count, int) for count in result[key]):
            raise ValueError(f"the scan result lacks {key}")
    if result["clean_pos"] == 0 or result["clean_neg"] == 0:
        raise ValueError("the scan found no clean code on one side, so the eye is closed")
    return (edge_code(result["clean_pos"], result["stop_pos"], result["misses_pos"], result["bits"])
            + edge_code(result["clean_neg"], result["stop_neg"], result["misses_neg"], result["bits"]))


def trained(params, taps):
    budget = model.Budget(params, params["ctle"])
    budget.codes = list(taps)
    budget.weights = [code * lsb for code, lsb in zip(taps, params["tap_lsb"])]
    return budget


def model_codes(params, taps):
    """The model's eye height at 1e-5 with the logic's own tap codes, in threshold codes."""
    return trained(params, taps).height(params["phase"], PROBABILITY) / params["threshold_lsb"]


def half_codes(params, taps):
    """The model's eye height at 1e-5 of the even half and of the odd half alone, in threshold codes."""
    heights = trained(params, taps).half_heights(params["phase"], PROBABILITY)
    return [height / params["threshold_lsb"] for height in heights]


def explain(params, result):
    """How the scanned eye and the model's eye are taken, so the two can be seen to be the same eye."""
    even, odd = model.phases_of(params, params["phase"])
    return "\n".join([
        f"scan: receiver view on the model's parameters, CTLE code {params['ctle']}, taps frozen at the"
        f" trained codes {result['tap1']} and {result['tap2']}, threshold stepped outward from code 0 in each sign,"
        f" misses (error decision unlike its data decision) counted over {result['bits']} bits of both halves a"
        f" step, each sign's edge where the line through the inverse normal of the miss rates at the first"
        f" missed code and the next reaches the inverse normal of {PROBABILITY:g}, height as both edges added",
        f"scan: even half sampled at {1e12 * even:.2f} ps and odd half at {1e12 * odd:.2f} ps (phase plus"
        f" ck0 to ck180 spacing less one UI), each with its own cursors, {1e3 * params['noise_rms']:.1f} mV rms"
        f" noise and {1e12 * params['jitter_rms']:.1f} ps rms jitter through its pulse slopes",
        f"model: statistical eye at {PROBABILITY:g} at the same CTLE code, tap codes and phases, the worse of the"
        " two halves at each threshold, with the same noise and jitter and no wander",
    ])


def report(params, result):
    """The scanned and the model's eye heights as `name = number`, after how each is taken."""
    scanned = scanned_codes(result)
    for key in ("bits", "tap1", "tap2", "level"):
        if not isinstance(result.get(key), int):
            raise ValueError(f"the scan result lacks {key}")
    checked = model.check_params(params)
    taps = (result["tap1"], result["tap2"])
    expected = model_codes(checked, taps)
    even, odd = half_codes(checked, taps)
    lsb = checked["threshold_lsb"]
    lines = [
        explain(checked, result),
        f"scan_height_mv = {scanned * lsb * 1e3:.2f}",
        f"model_height_mv = {expected * lsb * 1e3:.2f}",
        f"model_even_height_mv = {even * lsb * 1e3:.2f}",
        f"model_odd_height_mv = {odd * lsb * 1e3:.2f}",
        f"scan_clean_pos = {result['clean_pos']}",
        f"scan_clean_neg = {result['clean_neg']}",
        f"scan_last_clean_height_mv = {(result['clean_pos'] + result['clean_neg']) * lsb * 1e3:.2f}",
        *[f"scan_misses_{sign}_{past} = {count}" for sign in ("pos", "neg")
          for past, count in enumerate(result[f"misses_{sign}"])],
        f"scan_tap1_code = {result['tap1']}",
        f"scan_tap2_code = {result['tap2']}",
        f"scan_level_code = {result['level']}",
        f"scan_bits_per_step = {result['bits']}",
        f"threshold_lsb_mv = {lsb * 1e3:.4f}",
        f"cal_leak = {checked['cal_leak']:.5f}",
        f"cal_jump_mv = {checked['cal_jump'] * 1e3:.3f}",
        f"clock_spacing_ps = {checked['spacing'] * 1e12:.2f}",
        f"error_steps = {abs(scanned - expected):.2f}",
    ]
    return "\n".join(lines)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "logic" / "scan" / corner
    folder.mkdir(parents=True, exist_ok=True)

    try:
        params = blocks.simulate(corner, folder / "blocks")
    except (ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        sys.exit(f"block simulations failed: {error}")
    (folder / "params.json").write_text(json.dumps(params, indent=1))

    scaled = dict(params)
    scaled["loop_tau"] = params["loop_tau"] / training.LOOP_SCALE
    (folder / "logic_params.json").write_text(json.dumps(scaled, indent=1))
    cal_wait = training.cal_wait()
    output = folder / "scan_result.json"
    output.unlink(missing_ok=True)
    os.environ["KALVEX_SCAN_PARAMS"] = str(folder / "logic_params.json")
    os.environ["KALVEX_SCAN_SETTINGS"] = json.dumps({"cal_wait": cal_wait, "output": str(output)})

    try:
        cases, failures = run(folder / "logic", module="scan_cases")
    except (Exception, SystemExit) as error:
        sys.exit(f"scan run did not finish: {error!r}, see {folder / 'logic'}")
    if cases != 1 or failures or not output.is_file():
        sys.exit(f"the scan case failed, see {folder / 'logic' / 'sim.log'}")

    result = json.loads(output.read_text())
    try:
        print(report(params, result))
    except (ValueError, model.ParameterError) as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
