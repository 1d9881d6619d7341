import json
import math
import os
import sys
from pathlib import Path

from kalvex import blocks, model

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "tests" / "logic"

# The offset loop's time constant is divided by this for every logic run on the
# model, and the reset cal wait with it, so a bring-up keeps its seconds of CPU
# while the wait keeps its ratio to the corner's measured settling.
LOOP_SCALE = 100
CAL_WAIT_RESET = 1406250

# the reset values count words of 16 bits at 12.5 Gb/s, so a word is shorter at a higher rate
RESET_UI = blocks.UI

# bus reads of the taps during adaptation, one every this many words
TRACE_WORDS = 128

# reset values of the waits and time-outs that bound a bring-up
BIAS_WAIT_RESET = 7813
CAL_TIMEOUT_RESET = 65536
ADAPT_TIMEOUT_RESET = 1048576

READY = 6
LEVEL_FULL_SCALE = 1 << 8
SETTINGS = "KALVEX_TRAIN_SETTINGS"


class TrainingError(RuntimeError):
    pass


def checked(params):
    """The parameters with the chosen CTLE code, or ParameterError."""
    model.check_params(params)
    code = params.get("ctle")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 7:
        raise model.ParameterError(f"ctle must be the chosen CTLE code 0..7, not {code!r}")
    if str(code) not in params["cursors"]:
        raise model.ParameterError(f"the parameters hold no cursors for the chosen CTLE code {code}")
    return params


def cal_wait():
    """The reset CAL_WAIT in words, divided as the loop's time constant is for a logic run."""
    return math.ceil(CAL_WAIT_RESET / LOOP_SCALE)


def codes(summary):
    """Trained codes from the logic run's summary, or TrainingError on anything missing or not ready."""
    def whole(value, name, low, high):
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise TrainingError(f"the training run gave no usable {name}: {value!r}")
        return value

    if not isinstance(summary, dict):
        raise TrainingError("the training run wrote no summary")
    status = whole(summary.get("status"), "status", 0, 2 ** 32 - 1)
    if status & 15 != READY:
        raise TrainingError(f"bring-up ended in status {status & 15} (STATUS {status:#x}, "
                            f"CAL_FLAGS {summary.get('cal_flags')!r}), not ready")

    result = {"ctle": whole(summary.get("ctle"), "ctle", 0, 7),
              "tap1": whole(summary.get("tap1"), "tap1", 0, 63),
              "tap2": whole(summary.get("tap2"), "tap2", -63, 63),
              "level": whole(summary.get("level"), "level", 0, 63)}
    trims = summary.get("trim")
    if not isinstance(trims, dict) or set(trims) != set(model.SLICERS):
        raise TrainingError(f"the training run gave no trim of every slicer: {trims!r}")
    result["trim"] = {slicer: whole(trims[slicer], f"trim {slicer}", -31, 31) for slicer in model.SLICERS}

    # error slicer at half the data level, so every data one fires it and no zero can
    result["threshold"] = result["level"] // 2
    result["status"] = status

    # the codes on the ports must be the ones read back through the register block
    ports = summary.get("ports")
    if not isinstance(ports, dict):
        raise TrainingError("the training run gave no port codes")
    expected = {"ctle": result["ctle"], "tap1": result["tap1"], "tap2": result["tap2"], "trim": result["trim"],
                "threshold": result["level"], "cal": False}
    for key, value in expected.items():
        if ports.get(key) != value:
            raise TrainingError(f"port {key} is {ports.get(key)!r} while the registers give {value!r}")

    trace = summary.get("trace")
    if not isinstance(trace, list) or len(trace) < 2:
        raise TrainingError("the training run recorded no trace of the adaptation")
    result["trace"] = []
    for point in trace:
        if not isinstance(point, dict):
            raise TrainingError(f"a trace point is garbled: {point!r}")
        result["trace"].append({"word": whole(point.get("word"), "trace word", 0, 2 ** 32 - 1),
                                **{key: whole(point.get(key), f"trace {key}", lowest, 63)
                                   for key, lowest in (("tap1", 0), ("tap2", -63), ("level", 0))}})
    return result


def train(params, folder):
    """Bring-up of the logic in Verilator on the model's receiver, and the codes that it trained."""
    params = checked(params)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    scaled = dict(params)
    scaled["loop_tau"] = params["loop_tau"] / LOOP_SCALE
    (folder / "logic_params.json").write_text(json.dumps(scaled, indent=1))
    wait = cal_wait()
    output = folder / "training.json"
    output.unlink(missing_ok=True)
    settings = {
        "params": str(folder / "logic_params.json"), "ctle": params["ctle"], "cal_wait": wait,
        "trace_words": TRACE_WORDS, "output": str(output),
        "limit_words": BIAS_WAIT_RESET + 2 * wait + CAL_TIMEOUT_RESET + ADAPT_TIMEOUT_RESET + 8192,
    }
    (folder / "settings.json").write_text(json.dumps(settings, indent=1))

    if str(LOGIC) not in sys.path:
        sys.path.insert(0, str(LOGIC))
    from logic_runner import run

    # the runner hands this process's environment to the simulator
    previous = os.environ.get(SETTINGS)
    os.environ[SETTINGS] = str(folder / "settings.json")
    try:
        cases, failures = run(folder / "logic", module="train_cases")
    except (Exception, SystemExit) as error:
        raise TrainingError(f"training run did not finish: {error!r}, see {folder / 'logic'}") from None
    finally:
        if previous is None:
            os.environ.pop(SETTINGS, None)
        else:
            os.environ[SETTINGS] = previous
    if cases != 1 or failures or not output.is_file():
        raise TrainingError(f"the training case failed, see {folder / 'logic' / 'sim.log'}")

    try:
        summary = json.loads(output.read_text())
    except json.JSONDecodeError as error:
        raise TrainingError(f"{output} is not JSON: {error}") from None
    return codes(summary)
