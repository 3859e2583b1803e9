import os
import re
import subprocess
import sys


def kit_spiceinit(tool):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        sys.exit(f"{tool}: {kit} not found; set PDK_ROOT")
    os.environ["PDK"] = "ihp-sg13g2"
    return kit


def run_deck(tool, deck_text, work, name, expected):
    with open(os.path.join(work, name), "w") as out:
        out.write(deck_text)
    done = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"{tool}: ngspice on {name} exited with status {done.returncode}\n{done.stdout}{done.stderr}")
    values = {}
    for line in done.stdout.splitlines():
        found = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    missing = [m for m in expected if m not in values]
    if missing:
        sys.exit(f"{tool}: {name} lacks {', '.join(missing)}")
    return values
