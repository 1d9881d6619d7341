import os
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def spiceinit(folder):
    pdk = os.environ["PDK_ROOT"]
    text = f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"
    Path(folder, ".spiceinit").write_text(text)


def run(deck, folder, timeout=3600):
    """Run one deck in batch mode and return its log.

    ngspice can abort a transient with exit code 0, so the log must show the
    end of every analysis before the run counts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / "run.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}, see {folder / 'run.log'}")
    for marker in ("Timestep too small", "aborted", "Error:", "error:"):
        if marker in log:
            raise SimulationError(f"ngspice reported '{marker}', see {folder / 'run.log'}")
    return log
