#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "reference.sp"

# the frozen ring's frequency at tt, with room for a new ngspice; outside it the run did not measure what it should
EXPECTED_MHZ = (365.0, 405.0)

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|unable to open|no such command", re.I | re.M)
FIGURE = re.compile(r"^reference_mhz\s*=\s*(\S+)\s*$", re.M)


class ReferenceError(RuntimeError):
    pass


def deck_text(library):
    lines = DECK.read_text().splitlines()
    return "\n".join([lines[0], f".lib {library} tt", ".temp 27"] + lines[1:]) + "\n"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reference(folder):
    # the kit's combined library, as signoff loads it; it reads several times faster than libs.tech/ngspice's
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reference.log").unlink(missing_ok=True)
    if not library.is_file():
        raise ReferenceError(f"{library} is missing")
    (folder / "run.sp").write_text(deck_text(library))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    start = children_cpu()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReferenceError(f"ngspice did not finish: {error}") from None
    seconds = children_cpu() - start
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    errors = [match.group(0).strip() for match in ERROR.finditer(log)]
    if result.returncode != 0 or errors:
        raise ReferenceError(f"ngspice failed ({result.returncode}): {'; '.join(errors[:3])}, see {folder / 'run.log'}")
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ReferenceError(f"the run log prints reference_mhz {len(found)} times, see {folder / 'run.log'}")
    try:
        frequency = float(found[0])
    except ValueError:
        raise ReferenceError(f"reference_mhz is not a number: {found[0]}") from None
    if not EXPECTED_MHZ[0] <= frequency <= EXPECTED_MHZ[1]:
        raise ReferenceError(f"the ring ran at {frequency:g} MHz, outside {EXPECTED_MHZ[0]:g} to {EXPECTED_MHZ[1]:g}")
    return frequency, seconds


def main(folder):
    folder = Path(folder)
    try:
        frequency, seconds = reference(folder)
    except ReferenceError as error:
        print(f"reference_run: {error}", file=sys.stderr)
        return 1
    text = f"reference_mhz = {frequency:.4f}\nreference_cpu_s = {seconds:.2f}\n"
    (folder / "reference.log").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/reference"))
