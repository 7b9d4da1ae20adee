#!/usr/bin/env python3
# =============================================================================
# pivot_screen.py  Operating points of every input vector under ngspice options
# =============================================================================
"""Starts a short transient of each cell at every input vector and corner
under each candidate options line, and prints which candidates find the
operating point of every vector.

usage: pivot_screen.py ROOT CELLS CORNERS CANDIDATES OUT [JOBS]

ROOT is the project (its build/netlists holds the edited cell netlists),
CELLS and CORNERS are comma lists, and CANDIDATES is a file of lines
"label | options line". A run passes when ngspice exits 0, its log holds no
line with error, fatal, singular, timestep too small or transient op, and
the output voltage is finite. OUT receives one row a cell, corner, vector
and candidate with the output level.
"""
import concurrent.futures
import itertools
import math
import os
import re
import subprocess
import sys
import tempfile

FAILURE = re.compile(r"error|fatal|singular|timestep too small|transient op", re.I)
CORNER = re.compile(r"^(tt|ss|ff)_(\d+)p(\d+)v_(m?)(\d+)c$")
SUPPLIES = {"VDD", "VSS"}


def fail(message):
    sys.exit("pivot_screen: " + message)


def corner_values(name):
    match = CORNER.match(name)
    if not match:
        fail("corner name " + name)
    process, whole, fraction, minus, temp = match.groups()
    return process, float(whole + "." + fraction), (-1 if minus else 1) * float(temp)


def ports_of(netlist, cell):
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
                return fields[2:]
    fail("no .subckt " + cell + " in " + netlist)


def deck(cell, corner, ports, vector, output, options):
    process, vdd, temp = corner_values(corner)
    lines = ["* pivot_screen %s %s %s" % (cell, corner, " ".join("%s=%d" % item for item in vector.items())),
             ".include model.pm", ".include cell.sp", ".temp %g" % temp, ".param vdd=%g" % vdd, options,
             "vdd VDD 0 {vdd}", "vss VSS 0 0", "xdut %s %s" % (" ".join(ports), cell),
             "cload %s 0 1f" % output]
    for pin, level in vector.items():
        lines.append("v_%s %s 0 dc %g" % (pin, pin, vdd * level))
    lines += [".control", "pre_osdi bsimcmg.osdi", "set num_threads=1", "set wr_singlescale",
              "tran 1p 20p", "wrdata result.txt v(%s)" % output, ".endc", ".end", ""]
    return "\n".join(lines), process


def run(job):
    root, cell, corner, vector, output, label, options, ports = job
    text, process = deck(cell, corner, ports, vector, output, options)
    kit = os.environ["PDK_ROOT"]
    with tempfile.TemporaryDirectory(prefix="screen-") as folder:
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(text)
        os.symlink(os.path.join(kit, "asap7", "models", "ngspice", "7nm_%s.pm" % process.upper()),
                   os.path.join(folder, "model.pm"))
        os.symlink(os.path.join(kit, "asap7", "models", "osdi", "bsimcmg.osdi"), os.path.join(folder, "bsimcmg.osdi"))
        os.symlink(os.path.join(root, "build", "netlists", cell + ".sp"), os.path.join(folder, "cell.sp"))
        with open(os.path.join(folder, "ngspice.log"), "w") as log:
            status = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=log,
                                     stdin=subprocess.DEVNULL)
        with open(os.path.join(folder, "ngspice.log")) as log:
            bad = [line.strip() for line in log if FAILURE.search(line)]
        level = None
        result = os.path.join(folder, "result.txt")
        if os.path.isfile(result):
            with open(result) as handle:
                rows = [line.split() for line in handle if line.strip()]
            if rows and len(rows[0]) == 2:
                value = float(rows[0][1])
                level = value if math.isfinite(value) else None
    reason = "exit %d" % status if status else (bad[0] if bad else ("no finite result" if level is None else ""))
    return cell, corner, vector, label, reason, level


def main():
    if len(sys.argv) not in (6, 7):
        fail(__doc__.strip().split("\n\n")[1])
    root, cells, corners, candidates_file, out = sys.argv[1:6]
    jobs = int(sys.argv[6]) if len(sys.argv) == 7 else 1
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    candidates = []
    with open(candidates_file) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                if "|" not in line:
                    fail("candidate line without '|': " + line.strip())
                label, options = line.split("|", 1)
                candidates.append((label.strip(), options.strip()))
    if not candidates:
        fail("no candidates")

    work = []
    for cell in cells.split(","):
        ports = ports_of(os.path.join(root, "build", "netlists", cell + ".sp"), cell)
        inputs = [port for port in ports if port not in SUPPLIES][:-1]
        output = [port for port in ports if port not in SUPPLIES][-1]
        for corner in corners.split(","):
            for levels in itertools.product((0, 1), repeat=len(inputs)):
                vector = dict(zip(inputs, levels))
                for label, options in candidates:
                    work.append((root, cell, corner, vector, output, label, options, ports))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, work))

    with open(out, "w") as handle:
        handle.write("cell,corner,vector,candidate,result,output_v\n")
        for cell, corner, vector, label, reason, level in results:
            handle.write("%s,%s,%s,%s,%s,%s\n" % (cell, corner, " ".join("%s=%d" % item for item in vector.items()),
                                                  label, "pass" if not reason else "fail: " + reason.replace(",", ";"),
                                                  "" if level is None else "%.6g" % level))
    for label, _ in candidates:
        mine = [row for row in results if row[3] == label]
        failed = [row for row in mine if row[4]]
        print("%-16s %4d vectors, %3d fail%s" % (label, len(mine), len(failed),
              "".join("\n    %s %s %s: %s" % (row[0], row[1], " ".join("%s=%d" % i for i in row[2].items()), row[4][:60])
                      for row in failed[:12])))


if __name__ == "__main__":
    main()
