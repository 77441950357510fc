#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import monitor  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# (inp, inr, out) of each transconductor in the biquad
ROLES = {
    "gm1": ("ve", "vt", "x"),
    "gm2": ("vcm", "y", "x"),
    "gm3": ("x", "vcm", "y"),
    "gm4": ("vcm", "y", "y"),
}
RCT_PORTS = ("inp", "inr", "out", "vcasn", "vcasp", "ib", "vdd", "vss")
BIAS_OUTPUTS = ("ib_gm1", "ib_gm2", "ib_gm3", "ib_gm3b", "ib_gm4", "ib_gm4b", "ib_dac", "ib_buf")
BIAS_NETS = ("vcasn", "vcasn1", "vcasp") + BIAS_OUTPUTS
PINS = ("inp", "inr", "out")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]$")
GROUNDS = ("vss", "0", "gnd", "vdd", "vcm")

LOW_FREQUENCY = 1e-3
HIGH_FREQUENCY = 10.0
SWEEP_LIMIT = 0.25
SWEEP_STEP = 0.05
SPICE_TIMEOUT = 1500
DC_GAIN_LIMIT = 3.0


class BenchError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit_body(text, name):
    body = None
    ports = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if body is not None:
                raise BenchError(f"subcircuit {name} is defined twice")
            body = []
            ports = words[2:]
        elif words[0] == ".ends" and body is not None and ports is not None:
            return ports, body
        elif body is not None:
            body.append(line)
    raise BenchError(f"no complete subcircuit {name}")


def instance_parts(line):
    words = line.split()
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    if len(nodes) < 2:
        raise BenchError(f"instance without nodes: {line!r}")
    return words[0].lower(), nodes[:-1], nodes[-1], parameters


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def count_capacitor(capacitors, name, nodes, model, parameters):
    """Add a capacitor from x or y to a quiet net; equal capacitors are simulated once and counted."""
    if len(nodes) != 2:
        raise BenchError(f"{name} has {len(nodes)} nodes, a capacitor has 2")
    if set(nodes) == {"x", "y"}:
        raise BenchError(f"{name} bridges x and y, which the model does not hold")
    for node in ("x", "y"):
        if node not in nodes:
            continue
        other = nodes[1 - nodes.index(node)]
        if other not in GROUNDS:
            raise BenchError(f"{name} connects {node} to {other}, not to a quiet net")
        width = spice_number(parameters.get("w", "nan"))
        length = spice_number(parameters.get("l", "nan"))
        count = spice_number(parameters.get("m", "1")) * spice_number(parameters.get("mf", "1"))
        if not all(math.isfinite(value) and value > 0 for value in (width, length, count)):
            raise BenchError(f"{name} has no usable w, l or m")
        top = nodes.index(node) == 0
        for cap in capacitors[node]:
            if (cap["model"], cap["w"], cap["l"], cap["top"]) == (model, width, length, top):
                cap["m"] += int(round(count))
                break
        else:
            capacitors[node].append({"model": model, "w": width, "l": length, "m": int(round(count)), "top": top})


def read_biquad(path):
    """Transconductors by role and the capacitors on x and y, from the biquad's netlist."""
    if not os.path.isfile(path):
        raise BenchError(f"no biquad netlist at {path}")
    with open(path) as handle:
        ports, body = subcircuit_body(handle.read(), "biquad")
    for node in ("ve", "vt", "vcm", "x", "y"):
        if node not in ports:
            raise BenchError(f"biquad has no port {node}")

    cells = {role: [] for role in ROLES}
    capacitors = {"x": [], "y": []}
    for line in body:
        if not line.lower().startswith("x"):
            continue
        name, nodes, model, parameters = instance_parts(line)
        # a transconductor is any subcircuit with the rct ports, whatever its name
        if not CAPACITOR.search(model) and model != "tgate" and len(nodes) == len(RCT_PORTS):
            pins = dict(zip(RCT_PORTS, nodes))
            pins["cell"] = model
            for pin in ("vcasn", "vcasp", "ib"):
                if pins[pin] not in BIAS_NETS:
                    raise BenchError(f"{name} takes {pin} from {pins[pin]}, which is no output of bias")
            wiring = (pins["inp"], pins["inr"], pins["out"])
            roles = [role for role, expected in ROLES.items() if expected == wiring]
            if not roles:
                raise BenchError(f"{name} is wired {wiring}, which is no transconductor of the biquad")
            cells[roles[0]].append(pins)
        elif CAPACITOR.search(model):
            count_capacitor(capacitors, name, nodes, model, parameters)
        elif model != "tgate" and {"x", "y"} & set(nodes):
            raise BenchError(f"{name} ({model}) loads x or y, which the model does not hold")

    for role, found in cells.items():
        if not found:
            raise BenchError(f"biquad has no transconductor wired as {role} {ROLES[role]}")
    for node, found in capacitors.items():
        if not found:
            raise BenchError(f"biquad has no capacitor on {node}")
    return cells, capacitors


def defined_subcircuits(text):
    return {line.split()[1].lower() for line in logical_lines(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def read_extracted(text):
    """MIM units and wiring capacitance on x and y, from an extracted biquad; None for a schematic one."""
    if "biquad" not in defined_subcircuits(text):
        return None
    ports, body = subcircuit_body(text, "biquad")
    # a drawn core comes flat, with kit devices only
    for line in body:
        if line.lower().startswith("x") and not instance_parts(line)[2].startswith("sky130_fd_pr__"):
            return None
    capacitors = {"x": [], "y": []}
    wiring = {"x": 0.0, "y": 0.0}
    for line in body:
        words = line.split()
        if words[0].lower().startswith("c"):
            if len(words) < 4:
                raise BenchError(f"unreadable capacitor {line!r}")
            nodes = [word.lower() for word in words[1:3]]
            value = spice_number(words[3])
            if not math.isfinite(value) or value < 0:
                raise BenchError(f"capacitor with no usable value: {line!r}")
            # a wire between x and y is counted on both, as the model holds no bridge
            for node in ("x", "y"):
                if node in nodes:
                    wiring[node] += value
            continue
        if not words[0].lower().startswith("x"):
            continue
        name, nodes, model, parameters = instance_parts(line)
        if not CAPACITOR.search(model):
            continue
        count_capacitor(capacitors, name, nodes, model, parameters)
    for node, found in capacitors.items():
        if not found:
            raise BenchError(f"the extracted biquad has no capacitor on {node}")
    return capacitors, wiring


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")


def run_spice(folder, name, deck, power_up=False):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=SPICE_TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {SPICE_TIMEOUT} s")
    log = result.stdout
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name} exited {result.returncode}, see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        # a singular matrix that gmin stepping then clears is only a warning; a point that stays
        # unsolved aborts the analysis, which the same scan catches
        if ("error" in lowered and "reltol" not in lowered) or "aborted" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
        # a transient operating point leaves femtoampere nodes where the ramp stopped,
        # unless the deck asked for a power-up long enough for the filter to settle
        if "transient op" in lowered and not power_up:
            raise BenchError(f"{name}: no dc operating point, ngspice fell back to a transient one")
    return log


def deck_head(title, environment):
    return (f"{title}\n"
            f".include {environment['header']}\n"
            f".include {environment['netlist']}\n\n"
            "vsupply vdd 0 {vdd}\n"
            "vcmsource cmsource 0 0.9\n"
            "rcmsource cmsource vcm 10k\n")


def reference(suffix=""):
    return (f"ireference{suffix} vdd iref{suffix} 10n\n"
            f"rreference{suffix} vdd iref{suffix} 10g\n")


def cell_deck(role, found, drive, environment, folder):
    """bias and one transconductor, its inputs and output held at vcm, one pin driven in ac."""
    lines = [deck_head(f"model bench: {role} with its bias, {drive} driven", environment), reference()]
    for cell in sorted({pins["cell"] for pins in found} - environment["defined"]):
        lines.append(f".include {ROOT}/cells/{cell}.sp\n")
    lines.append(f"xbias iref vcm {' '.join(BIAS_NETS)} vdd 0 bias\n")
    used = {pins["ib"] for pins in found}
    for output in BIAS_OUTPUTS:
        if output not in used:
            lines.append(f"xload_{output} {output} {output} 0 0 sky130_fd_pr__nfet_01v8 "
                         "w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58\n")
    for pin in PINS:
        lines.append(f"v{pin} {pin} vcm dc 0 ac {1 if pin == drive else 0}\n")
    for index, pins in enumerate(found):
        lines.append(f"x{role}_{index} inp inr out {pins['vcasn']} {pins['vcasp']} {pins['ib']} vdd 0 {pins['cell']}\n")

    currents = " ".join(f"i(v{pin})" for pin in PINS)
    # 1 pohm on every node keeps newton off a singular matrix where a follower is off in its first iterates
    lines.append(".options rshunt=1e15\n")
    control = [".control", "set num_threads=1", "op",
               f"ac dec 1 {LOW_FREQUENCY} {HIGH_FREQUENCY}",
               f"wrdata {folder}/{role}_{drive}_ac.txt {currents}"]
    if (role, drive) == ("gm1", "inp"):
        control += [f"dc vinp {-SWEEP_LIMIT} {SWEEP_LIMIT} {SWEEP_STEP}",
                    f"wrdata {folder}/gm1_sweep.txt i(vout)"]
    control += [".endc", ".end", ""]
    return "".join(lines) + "\n" + "\n".join(control)


def capacitor_deck(capacitors, environment, folder):
    lines = [deck_head("model bench: capacitors of x and y", environment)]
    sources = []
    for node, found in capacitors.items():
        for index, cap in enumerate(found):
            lines.append(f"vcap_{node}_{index} cap_{node}_{index} 0 dc 0.9 ac 1\n")
            plates = f"cap_{node}_{index} 0" if cap["top"] else f"0 cap_{node}_{index}"
            lines.append(f"xcap_{node}_{index} {plates} {cap['model']} w={cap['w']} l={cap['l']}\n")
            sources.append(f"vcap_{node}_{index}")
    currents = " ".join(f"i({source})" for source in sources)
    control = [".control", "set num_threads=1", "op", f"ac dec 1 {LOW_FREQUENCY} {HIGH_FREQUENCY}",
               f"wrdata {folder}/caps_ac.txt {currents}", ".endc", ".end", ""]
    return "".join(lines) + "\n" + "\n".join(control), sources


def read_table(path, columns):
    if not os.path.isfile(path):
        raise BenchError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"unreadable data file {path}: {error}")
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} has {data.shape[1]} columns, expected {columns}, or holds non-finite values")
    return data


def ac_currents(path, sources):
    """Complex current of each source at the low and the high frequency of the cells' ac run."""
    data = read_table(path, 3 * len(sources))
    currents = {}
    for label, frequency in (("low", LOW_FREQUENCY), ("high", HIGH_FREQUENCY)):
        rows = np.nonzero(np.isclose(data[:, 0], frequency, rtol=1e-6))[0]
        if rows.size != 1:
            raise BenchError(f"{path} holds {rows.size} rows at {frequency} Hz, expected 1")
        row = data[rows[0]]
        currents[label] = {source: complex(row[3 * index + 1], row[3 * index + 2])
                           for index, source in enumerate(sources)}
    return currents["low"], currents["high"]


def cell_parameters(folder, capacitors):
    omega = 2 * math.pi * HIGH_FREQUENCY
    cells = {}
    for role in ROLES:
        low, high = {}, {}
        for drive in PINS:
            low[drive], high[drive] = ac_currents(os.path.join(folder, f"{role}_{drive}_ac.txt"),
                                                  [f"v{pin}" for pin in PINS])
        # current into a held output flows into the source's positive node
        cells[role] = {
            "gm_inp": low["inp"]["vout"].real,
            "gm_inr": -low["inr"]["vout"].real,
            "go": -low["out"]["vout"].real,
            "c_out": -high["out"]["vout"].imag / omega,
            "c_inp": -high["inp"]["vinp"].imag / omega,
            "c_inr": -high["inr"]["vinr"].imag / omega,
        }
    sources = [f"vcap_{node}_{index}" for node, found in capacitors.items() for index in range(len(found))]
    low, high = ac_currents(os.path.join(folder, "caps_ac.txt"), sources)
    capacitance = {}
    for node, found in capacitors.items():
        capacitance[node] = sum(-high[f"vcap_{node}_{index}"].imag / omega * cap["m"]
                                for index, cap in enumerate(found))
    return cells, capacitance


def check_ports(cells, folder):
    """Each transconductor's subcircuit, read from its own cell file, must have the rct ports in order."""
    for name in sorted({pins["cell"] for found in cells.values() for pins in found}):
        path = os.path.join(folder, f"{name}.sp")
        if not os.path.isfile(path):
            raise BenchError(f"no cell file {path} for subcircuit {name}")
        with open(path) as handle:
            ports, body = subcircuit_body(handle.read(), name)
        if tuple(ports) != RCT_PORTS:
            raise BenchError(f"{name} has ports {' '.join(ports)}, expected {' '.join(RCT_PORTS)}")


def measure_cells(environment):
    folder = environment["folder"]
    cells, capacitors = read_biquad(os.path.join(ROOT, "cells", "biquad.sp"))
    check_ports(cells, os.path.join(ROOT, "cells"))
    for role, found in cells.items():
        for drive in PINS:
            run_spice(folder, f"{role}_{drive}", cell_deck(role, found, drive, environment, folder))
    wiring = {"x": 0.0, "y": 0.0}
    if environment["extracted"] is not None:
        capacitors, wiring = environment["extracted"]
    deck, sources = capacitor_deck(capacitors, environment, folder)
    run_spice(folder, "caps", deck)
    cells, capacitance = cell_parameters(folder, capacitors)
    return cells, {node: capacitance[node] + wiring[node] for node in capacitance}, wiring


def model_biquad(cells, capacitance):
    for role, values in cells.items():
        for key, value in values.items():
            if not math.isfinite(value):
                raise BenchError(f"{role} {key} is not finite")
        if values["go"] <= 0:
            raise BenchError(f"{role} has output conductance {values['go']:.3e} S, not positive")
    # a role's cells are measured together, so two cells give their summed gm, go and capacitances
    # signal enters gm1 and gm3 on inp, gm2 and gm4 on inr
    c1 = capacitance["x"] + cells["gm1"]["c_out"] + cells["gm2"]["c_out"] + cells["gm3"]["c_inp"]
    c2 = (capacitance["y"] + cells["gm3"]["c_out"] + cells["gm4"]["c_out"]
          + cells["gm2"]["c_inr"] + cells["gm4"]["c_inr"])
    return monitor.Biquad(cells["gm1"]["gm_inp"], cells["gm2"]["gm_inr"], cells["gm3"]["gm_inp"],
                          cells["gm4"]["gm_inr"], c1, c2,
                          cells["gm1"]["go"] + cells["gm2"]["go"], cells["gm3"]["go"] + cells["gm4"]["go"])


def transistor_deck(environment, folder):
    return (deck_head("model bench: ve to vout of the monitor, code at mid-scale", environment)
            + reference()
            + ("" if "biquad" in environment["defined"] else f".include {ROOT}/cells/biquad.sp\n")
            + f".include {ROOT}/cells/residual_monitor.sp\n\n"
            "vinput source 0 dc 0.9 ac 1\n"
            "rseries source ve 5k\n"
            "vhigh high 0 {vdd}\n"
            "vlow low 0 0\n"
            "rcode6 high code6 1k\n"
            + "".join(f"rcode{bit} low code{bit} 1k\n" for bit in range(5, -1, -1))
            + "rinit low init 1k\n"
            "rcal low cal 1k\n"
            "rcmpclk low cmp_clk 1k\n"
            "ccmp cmp 0 5f\n"
            "xmonitor ve vout vcm iref code0 code1 code2 code3 code4 code5 code6 init cal cmp_clk cmp vdd 0 "
            "residual_monitor\n"
            "cnext vout 0 5p\n"
            f".include {ROOT}/benches/monitor_start.inc\n\n"
            ".control\n"
            "set num_threads=1\n"
            "op\n"
            "if abs(v(xmonitor.y) - 0.9) > 0.25\n"
            "  echo \"error: operating point not found, y sits at $&v(xmonitor.y) V\"\n"
            "  quit 1\n"
            "end\n"
            "ac dec 40 1m 1k\n"
            "let gain = vdb(vout) - vdb(ve)\n"
            f"wrdata {folder}/transistor_ac.txt gain\n"
            ".endc\n"
            ".end\n")


def check_branch(frequency, gain_db):
    """The filter must pass its lowest frequency, which the saturated solution does not."""
    if len(frequency) < 1 or not math.isfinite(gain_db[0]) or abs(gain_db[0]) > DC_GAIN_LIMIT:
        raise BenchError(f"transistor ac gain at {frequency[0]:g} Hz is {gain_db[0]:.3f} dB: "
                         "its operating point is off the working branch")


def corner_from_response(frequency, gain_db):
    """3 dB below the gain at the lowest frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain_db.shape or frequency.size < 3:
        raise BenchError("response must be two equal one-dimensional arrays of 3 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))):
        raise BenchError("response holds non-finite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError("frequencies must be positive and rising")
    level = gain_db[0] - 3.0
    below = np.nonzero(gain_db < level)[0]
    if below.size == 0:
        raise BenchError(f"response never falls 3 dB below {gain_db[0]:.3f} dB")
    index = below[0]
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    g0, g1 = gain_db[index - 1], gain_db[index]
    return math.exp(f0 + (level - g0) * (f1 - f0) / (g1 - g0))


def attenuation_from_response(frequency, gain_db, at=50.0):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at} Hz lies outside the sweep")
    return gain_db[0] - np.interp(math.log(at), np.log(frequency), gain_db)


def fc_error_pct(model_hz, transistor_hz):
    if not (math.isfinite(model_hz) and math.isfinite(transistor_hz)) or model_hz <= 0 or transistor_hz <= 0:
        raise BenchError(f"corner frequencies must be positive, got {model_hz} and {transistor_hz}")
    return 100 * abs(model_hz / transistor_hz - 1)


def environment_settings():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    settings = {}
    for key, variable in names.items():
        value = os.environ.get(variable, "")
        if not value:
            raise BenchError(f"{variable} is not set")
        settings[key] = value
    for key in ("header", "netlist"):
        if not os.path.isfile(settings[key]):
            raise BenchError(f"{names[key]} names no file: {settings[key]}")
    os.makedirs(settings["folder"], exist_ok=True)
    with open(settings["netlist"]) as handle:
        text = handle.read()
    settings["defined"] = defined_subcircuits(text)
    settings["extracted"] = read_extracted(text)
    return settings


def main():
    environment = environment_settings()
    folder = environment["folder"]
    spiceinit(folder)

    parameters, capacitance, wiring = measure_cells(environment)
    biquad = model_biquad(parameters, capacitance)

    sweep = read_table(os.path.join(folder, "gm1_sweep.txt"), 2)
    rectification = monitor.rectification_shift(sweep[:, 0], sweep[:, 1], gm=parameters["gm1"]["gm_inp"])

    run_spice(folder, "transistor", transistor_deck(environment, folder), power_up=True)
    response = read_table(os.path.join(folder, "transistor_ac.txt"), 2)
    check_branch(response[:, 0], response[:, 1])
    transistor_hz = corner_from_response(response[:, 0], response[:, 1])
    model_hz = biquad.corner_frequency()

    figures = {
        "fc_error_pct": fc_error_pct(model_hz, transistor_hz),
        "model_f3db_hz": model_hz,
        "transistor_f3db_hz": transistor_hz,
        "model_atten50_db": biquad.attenuation_db(50.0),
        "transistor_atten50_db": attenuation_from_response(response[:, 0], response[:, 1]),
        "model_gain_db": biquad.gain_error_db(),
        "model_q": biquad.quality_factor(),
        "model_rect_mv": 1e3 * rectification,
    }
    for role, values in parameters.items():
        figures[f"{role}_pav"] = 1e12 * (values["gm_inp"] if role in ("gm1", "gm3") else values["gm_inr"])
        figures[f"{role}_gain"] = figures[f"{role}_pav"] * 1e-12 / values["go"]
    figures["open_loop_gain_min"] = min(figures[f"{role}_gain"] for role in parameters)
    figures["c1_pf"] = 1e12 * biquad.c1
    figures["c2_pf"] = 1e12 * biquad.c2
    figures["wiring_x_ff"] = 1e15 * wiring["x"]
    figures["wiring_y_ff"] = 1e15 * wiring["y"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, monitor.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
