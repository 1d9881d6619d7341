import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from kalvex import blocks, measure, model, ngspice, training  # noqa: E402
from logic_runner import run  # noqa: E402

PROBABILITY = 1e-5


def scanned_codes(result):
    """Eye height in threshold codes, as the span of clean codes on both sides of the centre."""
    for key in ("clean_pos", "clean_neg", "stop_pos", "stop_neg"):
        if not isinstance(result.get(key), int):
            raise ValueError(f"the scan result lacks {key}")
    if result["clean_pos"] == 0 or result["clean_neg"] == 0:
        raise ValueError("the scan found no clean code on one side, so the eye is closed")
    return result["clean_pos"] + result["clean_neg"]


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
        f" a code clean when no error decision differs from its data decision over {result['bits']} bits of"
        " both halves, height as the last clean code of each sign added",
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
    cal_wait = training.cal_wait(scaled["loop_tau"])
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
