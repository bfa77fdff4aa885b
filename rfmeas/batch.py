"""ngspice in batch mode, one deck in its own folder, with the log checked for failures."""

import re
import subprocess

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
FAILURE = re.compile(r"error|fatal|abort|singular|converge|too small|iteration limit|"
                     r"not found|cannot|can't|failed|nan\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def run_ngspice(folder, name, deck, spiceinit=SPICEINIT, timeout=1200):
    """Write deck and .spiceinit into folder, run ngspice there and return its log.

    A time-out, a non-zero exit or any log line that reads as a failure raises SpiceError. The
    log is kept beside the deck as NAME.log.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / name).write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise SpiceError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"ngspice timed out on {folder / name}") from exc
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {folder / name}:\n"
                         f"{log[-1500:]}")
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise SpiceError(f"ngspice reported a problem on {folder / name}:\n" + "\n".join(bad[:10]))
    return log
