#!/usr/bin/env python3
"""Times what an ngspice start costs before any analysis, on one sg13g2_mux2_1 at tt:
the kit's .lib line, the section file that rovit's decks include instead, and ten circuits
sourced into one interactive ngspice as a shared ngspice would load them (design review N20).

usage: start_bench.py [REPEATS]
Prints the user and system CPU seconds per circuit, the least of REPEATS runs (default 5).
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile

CIRCUIT = """* start bench {how}
{models}
.include sg13g2_stdcell.spice
Vdd vdd 0 1.2
Vs s 0 0
Xdut x a0 a1 s vdd 0 sg13g2_mux2_1
Va0 a0 0 1.2
Va1 a1 0 0
"""


def section(library, name):
    lines, inside = [], False
    for line in open(library):
        words = line.split()
        if words[:1] and words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1].lower() == name
            continue
        if words[:1] and words[0].lower() == ".endl":
            inside = False
            continue
        if inside:
            lines.append(line)
    if not lines:
        sys.exit(f"start_bench: no section {name} in {library}")
    return "".join(lines)


def cpu_of(command, cwd, stdin=None):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=cwd, input=stdin, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        sys.exit(f"start_bench: {' '.join(command)} failed\n{done.stdout}{done.stderr}")
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def main():
    repeats = int(sys.argv[1]) if len(sys.argv) > 1 else 5
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isfile(os.path.join(kit, ".spiceinit")):
        sys.exit("start_bench: the kit's .spiceinit not found; set PDK_ROOT")
    os.environ["PDK"] = "ihp-sg13g2"
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(os.path.join(kit, ".spiceinit"), work)
        with open(os.path.join(work, "mos_tt.lib"), "w") as out:
            out.write(section(os.path.join(kit, "models", "cornerMOSlv.lib"), "mos_tt"))
        decks = {"lib": ".lib cornerMOSlv.lib mos_tt", "section": ".include mos_tt.lib"}
        for how, models in decks.items():
            with open(os.path.join(work, how + ".sp"), "w") as out:
                out.write(CIRCUIT.format(how=how, models=models) + ".control\nop\n.endc\n.end\n")
            with open(os.path.join(work, how + "_circuit.sp"), "w") as out:
                out.write(CIRCUIT.format(how=how, models=models) + ".end\n")
        results = {}
        for how in decks:
            results[how] = min(cpu_of(["ngspice", "-b", how + ".sp"], work) for _ in range(repeats))
        script = "".join(f"source lib_circuit.sp\nop\nremcirc\n" for _ in range(10)) + "quit\n"
        results["shared"] = min(cpu_of(["ngspice", "-p"], work, script) for _ in range(repeats)) / 10
    print(f"one ngspice -b start with .lib cornerMOSlv.lib mos_tt: {results['lib']:.3f} s")
    print(f"one ngspice -b start with .include mos_tt.lib:         {results['section']:.3f} s")
    print(f"one of ten circuits sourced into one ngspice (.lib):    {results['shared']:.3f} s")


if __name__ == "__main__":
    main()
