# linquad crossing runs

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
CONFIG = "benches/crossings.toml"
SIGNOFF_CONFIG = "signoff/linquad.toml"
LIMITS = "signoff/linquad.limits.toml"
BENCHES = ("trim", "supply", "op", "switch", "stability")

# The thd bench's row draws 40 mismatch samples. Where the resistor and capacitor corners part, the damper's rppd
# moves the high range's THD, so the row is run and judged at those crossings too, on SAMPLE_JOBS cores.
SAMPLED = {"thd": ("ss_split_cold", "ff_split_cold", "ss_split_hot", "ff_split_hot")}
SAMPLE_JOBS = 6

# The single runs go on PLAIN_JOBS at a time, each on one core and in its own folder
PLAIN_JOBS = 6
OUTPUT = ROOT / "build/crossings"


class CrossingError(RuntimeError):
    pass


def progress(text):
    print(f"crossings: {text}", flush=True)


def read_toml(name):
    path = ROOT / name
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None


def crossing_corners():
    """Return the corners of CONFIG that are not corners of the locked limits."""
    own = read_toml(CONFIG)
    if own.get("include") != SIGNOFF_CONFIG:
        raise CrossingError(f"{CONFIG} must include {SIGNOFF_CONFIG}, so it runs the same cells, options and benches")
    locked = {corner["name"] for corner in read_toml(LIMITS).get("corner", [])}
    corners = [corner for corner in own.get("corner", []) if corner["name"] not in locked]
    if not corners:
        raise CrossingError(f"{CONFIG} holds no crossing corners")
    return corners


def spec_rows():
    """Map each row's about text, as the table shows it, to the row's name and its own corners."""
    rows = read_toml(LIMITS).get("spec", []) + read_toml(SIGNOFF_CONFIG).get("spec", [])
    return {row.get("about", row["name"]): (row["name"], row.get("corners")) for row in rows}


def read_table(path):
    """Return the rows of a spec table.md as dictionaries keyed by its header."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise CrossingError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise CrossingError(f"{path}: unparsable row {line[:60]!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def run_bench(bench, corner, names, sampled=False):
    """Run one bench at one crossing, and return its trimmed codes and its rows as (name, limit, worst, unit, status).

    A sampled bench runs every sample of its rows on SAMPLE_JOBS cores and is judged at the crossing whatever
    corners its rows name, and its worst figure is followed by the least one.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(SAMPLE_JOBS if sampled else 1)]
    progress(" ".join(command))
    log = OUTPUT / f"{bench}.{corner}.log"
    folder = OUTPUT / "runs" / f"{bench}.{corner}"
    command += ["--out", str(folder)]
    table_path = folder / "spec/table.md"
    table_path.unlink(missing_ok=True)
    with open(log, "w") as file:
        done = subprocess.run(command, cwd=ROOT, stdout=file, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    codes = None
    for line in text.splitlines():
        if line.startswith("row "):
            progress(f"{bench} at {corner}: {line}")
        if line.startswith(f"{bench} {corner}:"):
            found = re.search(r"\bcode=([0-9.]+)", line)
            codes = found.group(1) if found else None

    # signoff sim exits 1 on a missed row, so only an exit with every row met counts as a failed run
    if not table_path.is_file():
        raise CrossingError(f"{bench} at {corner}: exit code {done.returncode} and no table, see {log}")
    table = read_table(table_path)
    rows, judged = [], []
    for row in table:
        if row["Where"] not in (corner, "") and not (sampled and row["Where"].startswith(f"{corner} ")):
            raise CrossingError(f"{bench} at {corner}: the table names corner {row['Where']}")
        if row["Row"] not in names:
            raise CrossingError(f"{bench} at {corner}: no row is described as {row['Row']!r}")
        name, corners = names[row["Row"]]
        status = row["Status"]
        judged.append(status)
        if corners is not None and corner not in corners and not sampled and not status.startswith("not measured"):
            status = f"not applicable, the row holds at {', '.join(corners)} only"
        worst = f"{row['Worst']} (least {row['Least']})" if sampled else row["Worst"]
        rows.append((name, row["Limit"], worst, row["Unit"], status))
    if not rows:
        raise CrossingError(f"{bench} at {corner}: no row was judged, see {log}")
    if done.returncode != 0 and all(status.startswith("met") for status in judged):
        raise CrossingError(f"{bench} at {corner}: exit code {done.returncode} with every row met, see {log}")
    return codes, rows


def attempt(task, names):
    """Run one (bench, crossing, sampled) task and return its codes and rows, or its error."""
    bench, corner, sampled = task
    try:
        return run_bench(bench, corner, names, sampled)
    except CrossingError as error:
        progress(f"failed: {error}")
        return error


def main():
    try:
        OUTPUT.mkdir(parents=True, exist_ok=True)
        corners = crossing_corners()
        names = spec_rows()
    except CrossingError as error:
        sys.exit(f"crossings: failed: {error}")

    # run the single benches PLAIN_JOBS at a time, then each sampled bench on SAMPLE_JOBS cores
    plain = [(bench, corner["name"], False) for corner in corners for bench in BENCHES]
    sampled = [(bench, corner["name"], True) for corner in corners for bench, crossings in SAMPLED.items()
               if corner["name"] in crossings]
    for corner in corners:
        progress(f"crossing {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                 f"passives res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}")
    with ThreadPoolExecutor(max_workers=PLAIN_JOBS) as pool:
        outcomes = list(pool.map(lambda task: attempt(task, names), plain))
    outcomes += [attempt(task, names) for task in sampled]

    # gather the rows by bench and crossing
    results, codes, failures = {}, {}, []
    for (bench, corner, _), outcome in zip(plain + sampled, outcomes):
        if isinstance(outcome, CrossingError):
            failures.append((bench, corner, str(outcome)))
            continue
        bench_codes, rows = outcome
        if bench == "trim":
            codes[corner] = bench_codes or "not printed"
        for name, limit, worst, unit, status in rows:
            results.setdefault((bench, name), {"limit": limit, "unit": unit})[corner] = (worst, status)

    # write the table, figure by crossing
    columns = [corner["name"] for corner in corners]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row (bench)", "     - Limit"]
    lines += [f"     - {name}" for name in columns]
    lines += ["   * - trimmed code (trim)", "     - 0 to 15"]
    lines += [f"     - {codes.get(corner, 'not run')}" for corner in columns]
    misses = []
    for (bench, name), row in results.items():
        unit = f" {row['unit']}" if row["unit"] else ""
        lines += [f"   * - {name} ({bench})", f"     - {row['limit']}{unit}"]
        for corner in columns:
            if corner not in row:
                lines.append("     - not run")
                continue
            worst, status = row[corner]
            if status.startswith("not measured"):
                lines.append("     - not measured")
                failures.append((bench, corner, f"{name}: {status}"))
                continue
            if status.startswith("not applicable"):
                lines.append(f"     - {worst} n/a")
                continue
            met = status.startswith("met")
            lines.append(f"     - {worst} {'pass' if met else 'MISS'}")
            if not met:
                misses.append(f"{name} ({bench}) at {corner}: {worst}{unit}, {status}")
    table = "\n".join(lines) + "\n"
    (OUTPUT / "table.rst").write_text(table)
    print(table, flush=True)

    # list what missed or could not run
    for miss in misses:
        progress(f"miss: {miss}")
    for bench, corner, error in failures:
        progress(f"not run: {bench} at {corner}: {error}")
    progress(f"{len(misses)} misses, {len(failures)} failed runs, table in {OUTPUT / 'table.rst'}")
    if misses or failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
