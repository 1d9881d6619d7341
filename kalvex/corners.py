import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kalvex.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def vdd(name):
    """Supply of a bench run: signoff's own, so corners outside the limits file work, else the named corner's."""
    supplied = os.environ.get("SIGNOFF_VDD")
    return float(supplied) if supplied else float(corners()[name]["vdd"])


def header(name, wirescale=1.0):
    """Model and parameter lines for a deck run outside signoff."""
    corner = corners()[name]
    pdk = os.environ["PDK_ROOT"]
    lines = [
        f".include {pdk}/asap7/models/ngspice/{MODELS[corner['process']]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    lines.append(f".param wirescale={wirescale}")
    return "\n".join(lines) + "\n"
