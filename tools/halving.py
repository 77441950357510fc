#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib

TOLERANCES = ("reltol", "abstol", "chgtol")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class HalvingError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise HalvingError(f"not a spice number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def halve_option(options, name):
    pattern = re.compile(rf"(?<![\w]){name}=({NUMBER})(?![\w.])", re.IGNORECASE)
    found = pattern.findall(options)
    if len(found) != 1:
        raise HalvingError(f"option {name} is set {len(found)} times in {options!r}")
    value = float(found[0])
    return pattern.sub(f"{name}={value / 2:.6g}", options), value


def halve_deck_option(deck, name):
    """Return the deck with its own .option value of name halved and the old value, or None."""
    pattern = re.compile(rf"^(\.options?\b.*?(?<![\w]){name}=)({NUMBER})(?![\w.])", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(deck)
    if not found:
        return None
    if len(found) > 1:
        raise HalvingError(f"the deck sets {name} more than once")
    value = float(found[0][1])
    return pattern.sub(lambda match: f"{match.group(1)}{value / 2:.6g}", deck), value


def halve_step_limit(deck):
    """Return the deck with its transient step limit halved and the old limit, or None."""
    parameter = re.compile(r"^(\.param\s+tmax\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)
    found = parameter.findall(deck)
    if len(found) > 1:
        raise HalvingError("the deck sets tmax more than once")
    if found:
        value = spice_number(found[0][1])
        return parameter.sub(lambda match: f"{match.group(1)}{value / 2:.6g}", deck), value
    transient = re.compile(r"^([ \t]*tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)", re.IGNORECASE | re.MULTILINE)
    limits = [spice_number(match.group(2)) for match in transient.finditer(deck)]
    if not limits:
        return None
    if len(set(limits)) != 1:
        raise HalvingError(f"the deck's transients have different step limits {limits}")
    value = limits[0]
    return transient.sub(lambda match: f"{match.group(1)}{value / 2:.6g}", deck), value


def inline_includes(deck, root="."):
    """Return the deck with each of the project's bench includes written out in its place."""
    include = re.compile(r"^\.include\s+\$ROOT/(benches/\S+\.inc)\s*$", re.IGNORECASE | re.MULTILINE)

    def text(match):
        path = os.path.join(root, match.group(1))
        if not os.path.isfile(path):
            raise HalvingError(f"the deck includes {match.group(1)}, which is missing")
        with open(path) as handle:
            return handle.read().rstrip("\n")

    return include.sub(text, deck)


def double_start(deck):
    """Return the deck with its optran power-up twice as long and the old length, or None."""
    optran = re.compile(r"^([ \t]*optran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)", re.IGNORECASE | re.MULTILINE)
    lengths = [spice_number(match.group(2)) for match in optran.finditer(deck)]
    if not lengths:
        return None
    if len(set(lengths)) != 1:
        raise HalvingError(f"the deck's optran starts have different lengths {lengths}")
    value = lengths[0]
    return optran.sub(lambda match: f"{match.group(1)}{2 * value:.6g}", deck), value


def parse_figures(output, bench, corner):
    """Figures of one run from the 'BENCH CORNER: a=1, b=2' line that signoff sim prints."""
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise HalvingError(f"{len(lines)} result lines for {bench} at {corner}")
    figures = {}
    for item in lines[0].split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER}|nan|inf|-inf)", item.strip())
        if not match:
            raise HalvingError(f"{bench} at {corner}: {lines[0].strip()}")
        figures[match.group(1)] = float(match.group(2))
    if not all(math.isfinite(value) for value in figures.values()):
        raise HalvingError(f"{bench} at {corner} printed a non-finite figure")
    return figures


def margin(value, rows):
    """Least distance from value to any limit of the rows; negative when a limit is missed."""
    distances = []
    for row in rows:
        if "max" in row:
            distances.append(row["max"] - value)
        if "min" in row:
            distances.append(value - row["min"])
    return min(distances) if distances else None


def judge(base, halved, rows):
    move = abs(halved - base)
    room = margin(base, rows)
    if room is None:
        return move, None, "no limit"
    if room < 0:
        return move, room / 10, "limit missed"
    if room == 0:
        # a figure sitting on its limit (no flips against at most 0) holds only if it does not move
        return move, 0.0, "holds" if move == 0 else "moves"
    return move, room / 10, "moves" if move > room / 10 else "holds"


def limit_rows(config_path):
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    rows = list(config.get("spec", []))
    if "include" in config:
        with open(config["include"], "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    by_figure = {}
    for row in rows:
        by_figure.setdefault(row["figure"], []).append(row)
    return config, by_figure


def config_text(text, options=None, decks=None):
    if options is not None:
        text, count = re.subn(r'^options = ".*"$', f'options = "{options}"', text, flags=re.MULTILINE)
        if count != 1:
            raise HalvingError("the configuration has no single [spice] options line")
    for original, copy in (decks or {}).items():
        text, count = re.subn(rf'^deck = "{re.escape(original)}"$', f'deck = "{copy}"', text, flags=re.MULTILINE)
        if count != 1:
            raise HalvingError(f"the configuration has no single deck {original}")
    return text


def simulate(config, bench, corner, out):
    """Run one bench with signoff sim; return its figures and the CPU seconds of the run."""
    os.makedirs(out, exist_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out, "-j", "1"]
    log = out + ".out"
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, text=True)
        # wait4 counts the ngspice runs that signoff waited for
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        output = handle.read()
    return parse_figures(output, bench, corner), usage.ru_utime + usage.ru_stime


def variants(config, deck_texts, bench):
    options = config["spice"]["options"]
    for name in TOLERANCES:
        # a deck's own .option wins over the configuration's, so it is the one halved
        own = halve_deck_option(deck_texts[bench], name)
        if own is not None:
            text, value = own
            yield f"deck {name} {value:g} to {value / 2:g}", {"deck": text}
            continue
        halved, value = halve_option(options, name)
        yield f"{name} {value:g} to {value / 2:g}", {"options": halved}
    halved = halve_step_limit(deck_texts[bench])
    if halved is None:
        yield "step limit", None
    else:
        text, value = halved
        yield f"step limit {value:g} to {value / 2:g} s", {"deck": text}
    # a power-up too short leaves picoampere nodes unsettled, so its length is doubled, not halved
    doubled = double_start(deck_texts[bench])
    if doubled is not None:
        text, value = doubled
        yield f"optran start {value:g} to {2 * value:g} s", {"deck": text}


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/residual_monitor.toml")
    parser.add_argument("--out", default="build/halving")
    parser.add_argument("--record", default="doc/tolerance_halving.md")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--cores", type=int, default=1)
    parser.add_argument("benches", nargs="+")
    options = parser.parse_args(arguments)
    if os.path.abspath(options.out).startswith(os.path.abspath("build/signoff")):
        raise HalvingError("the halving runs must not write into build/signoff")

    config, by_figure = limit_rows(options.config)
    with open(options.config) as handle:
        text = handle.read()
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    deck_texts = {}
    for name in options.benches:
        if name not in benches or "deck" not in benches[name]:
            raise HalvingError(f"no deck bench {name} in {options.config}")
        with open(benches[name]["deck"]) as handle:
            deck_texts[name] = inline_includes(handle.read())

    # one configuration, and where needed one deck, for each change
    jobs = []
    for bench in options.benches:
        folder = os.path.join(options.out, bench)
        jobs.append((bench, "chosen", options.config, os.path.join(folder, "chosen")))
        for index, (label, change) in enumerate(variants(config, deck_texts, bench)):
            if change is None:
                jobs.append((bench, label, None, None))
                continue
            run = os.path.join(folder, f"change{index}")
            os.makedirs(run, exist_ok=True)
            decks = None
            if "deck" in change:
                deck = os.path.join(run, os.path.basename(benches[bench]["deck"]))
                with open(deck, "w") as handle:
                    handle.write(change["deck"])
                decks = {benches[bench]["deck"]: deck}
            variant_config = os.path.join(run, "config.toml")
            with open(variant_config, "w") as handle:
                handle.write(config_text(text, change.get("options"), decks))
            jobs.append((bench, label, variant_config, os.path.join(run, "sim")))

    def attempt(job):
        bench, label, config_path, out = job
        if config_path is None:
            return None, None, None
        try:
            figures, seconds = simulate(config_path, bench, options.corner, out)
            return figures, seconds, None
        except HalvingError as error:
            return None, None, str(error)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.cores)) as pool:
        results = list(pool.map(attempt, jobs))

    record = ["Generated by `make halving` (tools/halving.py) from the runs it lists; do not edit by hand.", ""]
    record.append(f"Each bench runs at {options.corner}, nominal, with the [spice] options of "
                  f"{options.config} (`{config['spice']['options']}`) and its own step limit, then with one "
                  "tolerance or the step limit halved, and with its optran power-up doubled where it has one. The bench includes are written out into each changed deck. A figure holds when it moves by at most a tenth of its "
                  "margin to the nearest limit of any row that reads it, stretch rows included. CPU minutes "
                  "are those of the signoff sim process and the ngspice run it waited for.")
    record.append("")
    failures = 0
    for bench in options.benches:
        record += [f"## {bench}", ""]
        entries = [(job, result) for job, result in zip(jobs, results) if job[0] == bench]
        (_, _, _, _), (base, base_seconds, base_error) = entries[0]
        if base is None:
            failures += 1
            record += [f"The run with the chosen settings failed: {base_error}", ""]
            continue
        record.append(f"Chosen settings: {base_seconds / 60:.2f} CPU minutes.")
        record.append("")
        record.append("| change | CPU min | figure | chosen | halved | move | tenth of margin | result |")
        record.append("|---|---|---|---|---|---|---|---|")
        for (_, label, config_path, _), (halved, seconds, error) in entries[1:]:
            if config_path is None:
                record.append(f"| {label} | | | | | | | the deck has no transient step limit |")
                continue
            if halved is None:
                failures += 1
                record.append(f"| {label} | | | | | | | run failed: {error} |")
                continue
            for figure in sorted(base):
                if figure not in halved:
                    failures += 1
                    record.append(f"| {label} | {seconds / 60:.2f} | {figure} | {base[figure]:.6g} | missing | | | "
                                  "figure missing |")
                    continue
                move, tenth, verdict = judge(base[figure], halved[figure], by_figure.get(f"{bench}.{figure}", []))
                if verdict in ("moves", "limit missed"):
                    failures += 1
                tenth_text = "" if tenth is None else f"{tenth:.4g}"
                record.append(f"| {label} | {seconds / 60:.2f} | {figure} | {base[figure]:.6g} | "
                              f"{halved[figure]:.6g} | {move:.3g} | {tenth_text} | {verdict} |")
        record.append("")
    record.append(f"Items that moved, missed a limit or failed to run: {failures}.")
    with open(options.record, "w") as handle:
        handle.write("\n".join(record) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (HalvingError, OSError, KeyError) as error:
        print(f"halving: {error}", file=sys.stderr)
        sys.exit(2)
