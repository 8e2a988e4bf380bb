import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from mound.netlist import render


class SimulationError(RuntimeError):
    pass


SPICEINIT = {
    "sky130": ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12", "set ngbehavior=hsa"],
    "sg13g2": ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12",
               "osdi {root}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
               "osdi {root}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"],
}
# print writes a vector of an older plot as PLOT.NAME
VALUE = re.compile(r"^(?:\w+\.)?([\w()]+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def run(kit, template, folder=None, timeout=300, **values):
    """Render a deck, run it in batch ngspice with one thread, and return its log."""
    if kit not in SPICEINIT:
        raise SimulationError(f"no simulation set-up for kit {kit!r}")
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH, so no sizing sweep can run")
    deck = render(template, kit=kit, pdk_root=pdk_root(), **values)
    with tempfile.TemporaryDirectory(prefix="mound-sizing-") as scratch:
        where = Path(folder or scratch)
        where.mkdir(parents=True, exist_ok=True)
        (where / ".spiceinit").write_text("\n".join(SPICEINIT[kit]).format(root=pdk_root()) + "\n")
        (where / "run.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            done = subprocess.run([executable, "-b", "run.sp"], cwd=where, capture_output=True, text=True,
                                  timeout=timeout, env=environment)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran over {timeout} s on {template}") from None
        log = done.stdout + done.stderr
        (where / "run.log").write_text(log)
    failed = [line for line in log.splitlines() if re.search(r"(?i)\berror\b|could not find|interrupted|too small", line)]
    if done.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {template} (exit {done.returncode}): {'; '.join(failed[:3]) or log[-300:]}")
    return log


def points(log, names):
    """The blocks of a log that each start with 'point KEY' and hold 'name = value' lines for every name."""
    found, key, block = {}, None, {}
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("point "):
            if key is not None:
                found[key] = _complete(key, block, names)
            try:
                key = float(line.split()[1])
            except (IndexError, ValueError):
                raise SimulationError(f"unreadable ngspice line {line!r}") from None
            block = {}
            continue
        match = VALUE.match(line)
        if key is not None and match and match[1] in names:
            block[match[1]] = float(match[2])
        elif key is not None and re.match(r"^(?:\w+\.)?[\w()]+ = ", line):
            raise SimulationError(f"unreadable ngspice value {line!r}")
    if key is not None:
        found[key] = _complete(key, block, names)
    if not found:
        raise SimulationError("ngspice printed no points")
    return found


def _complete(key, block, names):
    missing = [name for name in names if name not in block]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)} at point {key:g}")
    return block
