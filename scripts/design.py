#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["refdiv", "divider", "pfd", "mixer", "pump", "ring"]
CELLS = ["bias", "ring", "outbuf", "mixer", "divn1", "divn2", "refdiv", "pfd", "chargepump",
         "loopfilter", "vcmon"]


def variant(template, real):
    lines = []
    for line in template.splitlines():
        if line.startswith("*real:"):
            tag, _, rest = line[len("*real:"):].partition(" ")
            if tag in real:
                lines.append(rest)
            continue
        body, _, tag = line.partition(" ; beh:")
        if tag and tag in real:
            continue
        lines.append(body if tag else line)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--real", default="", help="comma-separated blocks on transistors: " + ", ".join(BLOCKS))
    options = parser.parse_args()
    real = [block for block in options.real.split(",") if block]
    unknown = sorted(set(real) - set(BLOCKS))
    if unknown:
        print("unknown blocks: " + ", ".join(unknown), file=sys.stderr)
        return 2

    name = "design_" + ("_".join(block for block in BLOCKS if block in real) or "behavioural")
    folder = ROOT / "build" / "design"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(variant((ROOT / "benches" / "loop_design.sp").read_text(), real))
    config = folder / f"{name}.toml"
    config.write_text(f'''kind = "models"
kit = "sky130"
[models]
no_liberty = "design deck"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[library]
cells = {CELLS!r}
schematic = "spice/{{cell}}.sp"
[[bench]]
name = "design"
deck = "{deck.relative_to(ROOT)}"
post = "python3 scripts/design_post.py"
minutes = 60
[[spec]]
name = "design_lock"
figure = "design.fout_error_ppm"
max = 100
unit = "ppm"
'''.replace("'", '"'))
    return subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "design", "--corner", "tt"],
                          cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
