# linquad ngspice runner

import os
import re
import subprocess
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice -b often exits 0 after a failed analysis or command, so the log is searched as well
FAILURES = re.compile(
    r"(?i)^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|"
    r"no such vector|no such command|undefined parameter|unable to open|can't evaluate|"
    r"is not available|too (few|many) parameters for subcircuit|unknown subckt|could not find"
)


# When source stepping fails as well, ngspice goes on from the operating point of a transient at time 0, where the
# ramped supply is still at 0 V. That is the right start for a transient, but an op, ac or dc analysis then runs
# on a dead circuit, so in a deck that holds one the warning is a failed run.
STEADY_ANALYSIS = re.compile(r"(?im)^\s*(op|ac|dc)\b")
STEPPING_FAILED = re.compile(r"(?i)source stepping failed")


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder, extra=()):
    """Write the start-up file that every run in folder reads, with the kit's OSDI models and any extra ones."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's OSDI models can't be found")
    models = Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    missing = [name for name in OSDI_MODELS if not (models / name).is_file()]
    if missing:
        raise SimulationError(f"{models} lacks {', '.join(missing)}")

    lines = ["set num_threads=1", "set ng_nomodcheck", "option klu=0"]
    lines += [f"osdi '{models / name}'" for name in OSDI_MODELS]
    lines += [f"osdi '{Path(path).resolve()}'" for path in extra]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name):
    """Run deck as folder/name.sp with ngspice -b in folder, and return its log."""
    folder = Path(folder)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(deck)

    # Point ngspice at the folder's own start-up file, whatever the caller's environment says
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise SimulationError(f"{name}: ngspice did not start: {error}") from None

    text = log_path.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if STEADY_ANALYSIS.search(deck):
        failures += [line.strip() for line in text.splitlines() if STEPPING_FAILED.search(line)]
    if done.returncode != 0 or failures:
        said = f", {failures[0][:120]!r}" if failures else ""
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}{said}, see {log_path}")
    return text
