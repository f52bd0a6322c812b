# ----------------------------------------------------------------------
# ngspice.py  batch ngspice with the kit's models
# ----------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
TIMEOUT_S = 600


class SimError(Exception):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT: not set")
    path = Path(root) / KIT
    if not (path / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SimError(f"PDK_ROOT: {path} holds no {KIT} ngspice set-up")
    return path


def corner_libs(process: str, res: str = "typ", cap: str = "typ") -> str:
    """The .lib lines of one corner; cornerCAP and cornerRES name typical 'typ'."""
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerCAP.lib cap_{cap}",
        f".lib cornerRES.lib res_{res}",
    ])


def run(deck: str, workdir: Path, name: str = "deck", init_extra: str = "",
        timeout_s: int = TIMEOUT_S) -> str:
    """Run one deck in batch mode on one thread and return its output."""
    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimError("ngspice: not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(init.read_text() + init_extra)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([executable, "-b", path.name], cwd=workdir, env=environment,
                                capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimError(f"{path}: ngspice timed out after {timeout_s} s") from None
    output = result.stdout + result.stderr
    (workdir / f"{name}.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error\b|could not find a valid modelname", output,
                                           re.MULTILINE | re.IGNORECASE):
        raise SimError(f"{path}: ngspice failed, see {name}.out")
    return output


def measures(output: str, names: list[str]) -> dict[str, float]:
    """Values printed as 'name = number'; every name must be there."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        if match is None:
            raise SimError(f"measure {name}: not in the ngspice output")
        found[name] = float(match.group(1))
    return found
