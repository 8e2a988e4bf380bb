"""Decks of the project's studies that reuse the models, corner and cells of a run folder written by signoff."""
import os
import subprocess
from pathlib import Path


class StudyError(RuntimeError):
    pass


def header(run):
    """Everything of the signoff deck up to and including its .include of the cells."""
    lines = []
    for line in (Path(run) / "run.sp").read_text().splitlines():
        lines.append(line)
        if line.strip() == ".include cells.spice":
            return "\n".join(lines) + "\n"
    raise StudyError(f"{Path(run) / 'run.sp'} does not include cells.spice")


def spice_folder(run):
    """The folder of the .spiceinit that signoff wrote for the configuration of a run folder."""
    return Path(run).parents[2] / "spice"


def ngspice(run, name, text, timeout=3600, init=None):
    """Writes the deck into a folder and runs it with the .spiceinit of a signoff run, by default the folder's own."""
    run = Path(run)
    # ngspice runs in the run folder, so a relative folder of the .spiceinit would point elsewhere
    init = (Path(init) if init else spice_folder(run)).resolve()
    if not (init / ".spiceinit").exists():
        raise StudyError(f"no .spiceinit in {init}")
    (run / name).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    done = subprocess.run(["ngspice", "-b", name], cwd=run, env=env, capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        raise StudyError(f"ngspice failed on {run / name}")
    return done.stdout
