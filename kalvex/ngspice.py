import os
import resource
import subprocess
import sys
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
    end of every analysis before the run counts. It has also died by a signal
    now and then on a deck that runs cleanly again, so a deck that dies by a
    signal is run once more, with the first log kept beside the second.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / "run.sp"
    path.write_text(deck)
    for attempt in (1, 2):
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode >= 0 or attempt == 2:
            break
        (folder / "run.signal.log").write_text(log)
        print(f"ngspice died by signal {-result.returncode} in {folder}, running the deck once more",
              file=sys.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}, see {folder / 'run.log'}")
    for marker in ("Timestep too small", "aborted", "Error:", "error:"):
        if marker in log:
            raise SimulationError(f"ngspice reported '{marker}', see {folder / 'run.log'}")
    return log


def cpu_seconds():
    """CPU seconds of this process and every simulation it has run."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total
