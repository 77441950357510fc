import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE_TIMEOUT = 1200
CONTROLS = ("vcasn", "vcasn1")


class BenchError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_bias(netlist):
    """the bias subcircuit with the gates on each control node moved to a sense port"""
    lines = logical_lines(netlist)
    start = next((n for n, line in enumerate(lines) if re.match(r"\.subckt\s+bias\s", line, re.I)), None)
    if start is None:
        raise BenchError("the netlist holds no bias subcircuit")
    end = next((n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError("the bias subcircuit has no .ends")
    header = lines[start].split()
    for node in CONTROLS:
        if node not in header[2:]:
            raise BenchError(f"the bias subcircuit has no port {node}")
    body = []
    moved = {node: 0 for node in CONTROLS}
    for line in lines[start + 1:end]:
        tokens = line.split()
        is_mos = len(tokens) > 5 and tokens[0][0].lower() == "x" and re.match(r"sky130_fd_pr__[np]fet", tokens[5])
        if is_mos and tokens[2] in CONTROLS:
            moved[tokens[2]] += 1
            tokens[2] += "_sense"
            line = " ".join(tokens)
        body.append(line)
    for node, count in moved.items():
        if count == 0:
            raise BenchError(f"no gate in the bias subcircuit sits on {node}")
    ports = header[2:] + [node + "_sense" for node in CONTROLS]
    return "\n".join([".subckt bias_open " + " ".join(ports)] + body + [".ends", ""]), moved


def read_response(path):
    """frequency, gain in dB and continuous phase in degrees from ngspice's wrdata of two vectors"""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if table.shape[1] != 4:
        raise BenchError(f"{path} holds {table.shape[1]} columns, not 4")
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise BenchError(f"{path}: gain and phase are on different frequencies")
    return table[:, 0], table[:, 1], table[:, 3]


def margin(frequency, gain_db, phase_deg):
    """crossover frequency and phase margin, the least over every fall through 0 dB"""
    frequency, gain_db, phase_deg = (np.asarray(v, dtype=float) for v in (frequency, gain_db, phase_deg))
    if not (len(frequency) == len(gain_db) == len(phase_deg)) or len(frequency) < 10:
        raise BenchError("the loop response is short or its columns differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db)) and np.all(np.isfinite(phase_deg))):
        raise BenchError("the loop response holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError("the loop response's frequencies do not rise")
    if abs(phase_deg[0]) > 45:
        raise BenchError(f"the loop is not negative feedback at {frequency[0]:g} Hz: phase {phase_deg[0]:.1f} deg")
    if gain_db[0] <= 0:
        raise BenchError(f"the loop gain is below 0 dB at {frequency[0]:g} Hz")
    if gain_db[-1] >= 0:
        raise BenchError(f"the loop gain is still above 0 dB at {frequency[-1]:g} Hz")
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    worst = None
    for index in falls:
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        log_crossing = math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index]))
        phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
        candidate = (math.exp(log_crossing), 180 + phase)
        if worst is None or candidate[1] < worst[1]:
            worst = candidate
    return worst


def lesser(first, second):
    return first if first <= second else second


def place(source, folder, name):
    target = os.path.join(folder, name)
    if not (os.path.exists(target) and os.path.samefile(source, target)):
        shutil.copyfile(source, target)


def main():
    settings = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        settings[key] = os.environ.get(key, "")
        if not settings[key]:
            raise BenchError(f"{key} is not set")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(settings[key]):
            raise BenchError(f"{key} names no file: {settings[key]}")
    folder = settings["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)

    with open(settings["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    opened, moved = open_bias(netlist)
    with open(os.path.join(folder, "bias_open.spice"), "w") as handle:
        handle.write(opened)
    place(settings["SIGNOFF_HEADER"], folder, "header.spice")
    place(settings["SIGNOFF_NETLIST"], folder, "netlist.spice")
    place(os.path.join(ROOT, "cells", "biquad.sp"), folder, "biquad.spice")
    place(os.path.join(ROOT, "benches", "bias_loop.sp"), folder, "bias_loop.sp")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    print("sense gates moved: " + ", ".join(f"{node} {count}" for node, count in moved.items()))

    try:
        result = subprocess.run(["ngspice", "-b", "bias_loop.sp"], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=SPICE_TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"bias_loop ran past {SPICE_TIMEOUT} s")
    log = result.stdout
    with open(os.path.join(folder, "bias_loop.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see bias_loop.log")
    for line in log.splitlines():
        lowered = line.lower()
        if "transient op" in lowered:
            raise BenchError("no dc operating point, ngspice fell back to a transient one")
        if ("error" in lowered and "reltol" not in lowered) or "aborted" in lowered or "singular" in lowered:
            raise BenchError(line.strip())
    figures = [line.strip() for line in log.splitlines() if re.match(r"^\w+ = [-+0-9.eE]+$", line.strip())]
    names = {line.split("=")[0].strip() for line in figures}
    for name in ("vcasn_v", "vcasn1_v", "dc_vcasn_db", "dc_vcasn1_db"):
        if name not in names:
            raise BenchError(f"ngspice printed no {name}")
    print("\n".join(figures))
    margins = {}
    for node in CONTROLS:
        crossover, phase_margin = margin(*read_response(os.path.join(folder, f"loop_{node}.txt")))
        margins[node] = phase_margin
        print(f"ugf_{node}_hz = {crossover:.5g}")
        print(f"pm_{node}_deg = {phase_margin:.4g}")
    print(f"pm_deg = {lesser(margins['vcasn'], margins['vcasn1']):.4g}")

if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}")
        sys.exit(1)
