import os
import re
import subprocess
from pathlib import Path

from . import ColdstartError

ERROR_LINE = re.compile(r"(?im)^(error|.*\bfatal\b|.*could not find a valid modelname|.*singular matrix|.*timestep too small).*$")


def run(deck, folder, name, timeout=600):
    """Run one batch ngspice deck on one thread and return its standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ColdstartError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ColdstartError(f"ngspice run {path} did not finish in {timeout} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    found = ERROR_LINE.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise ColdstartError(f"ngspice run {path} failed: {reason}")
    return text
