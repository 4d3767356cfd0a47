# linquad trim controller bench

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
RTL = ROOT / "rtl/linquad_trim.sv"
LOGIC = ROOT / "benches/logic"
CURVES = ROOT / "tests/cases/lag_curves.txt"
BENCHES = {
    "main": [RTL, LOGIC / "linquad_chain.sv", LOGIC / "linquad_trim_harness.sv", LOGIC / "linquad_trim_tb.sv"],
    "reset": [RTL, LOGIC / "linquad_chain.sv", LOGIC / "linquad_trim_reset_tb.sv"],
}
TOTAL = re.compile(r"failures = (\d+)")


class LogicError(RuntimeError):
    pass


def progress(text):
    print(f"logic: {text}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def parse_total(lines):
    """Return N from the single line 'failures = N' of a bench's output."""
    totals = [line.strip() for line in lines if line.strip().startswith("failures")]
    if not totals:
        raise LogicError("the bench ended without printing its total")
    if len(totals) > 1:
        raise LogicError(f"the bench printed {len(totals)} totals")
    match = TOTAL.fullmatch(totals[0])
    if match is None:
        raise LogicError(f"unparsed total {totals[0]!r}")
    return int(match.group(1))


def compile_bench(name, sources, folder):
    """Compile one bench with Icarus and return the path of its vvp file."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source} does not exist")
    executable = Path(folder) / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(executable)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not executable.is_file():
        raise LogicError(f"{name} bench does not compile:\n{result.stdout}{result.stderr}")
    return executable


def run_bench(name, executable, folder):
    """Run one compiled bench, echo its output and return its failure count."""
    command = [tool("vvp"), "-n", str(executable), f"+curves={CURVES}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    lines = output.splitlines()

    # Echo the bench's own total in other words, so that only the sum reads as a figure
    for line in lines:
        match = TOTAL.fullmatch(line.strip())
        print(f"{name} bench: {match.group(1)} failures" if match else line, flush=True)

    if result.returncode != 0:
        raise LogicError(f"{name} bench exited with status {result.returncode}")
    return parse_total(lines)


def main():
    try:
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            folder.mkdir(parents=True, exist_ok=True)
        else:
            folder = Path(tempfile.mkdtemp(prefix="linquad-logic-"))
        progress(f"working in {folder}")

        total = 0
        for name, sources in BENCHES.items():
            progress(f"compiling the {name} bench")
            executable = compile_bench(name, sources, folder)
            progress(f"running the {name} bench")
            total += run_bench(name, executable, folder)
    except (LogicError, OSError) as error:
        sys.exit(f"logic: failed: {error}")
    print(f"failures = {total}", flush=True)


if __name__ == "__main__":
    main()
