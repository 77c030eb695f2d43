"""Turn the reports of the scaling measurement (run_scaling.sh) into one
markdown table, with a row for each check and each case's width and total time
on its first row. Every line of every file must be one the table knows, so that
a change in the engine's report stops the table instead of dropping a row."""

import pathlib
import re
import sys

REPORT_KEYS = ["cell", "seed", "rlimit", "guided_orders", "lower_bound_sites", "relaxation", "metal1", "guided",
               "sites", "minimise", "lemma_check", "blocked_tracks", "width_sites", "proof_below", "model_check",
               "error"]
RUN_KEYS = ["engine", "exit_status", "wall_seconds"]

# keys that may come more than once, and keys that hold one whole number
REPEATED = {"sites", "relaxation", "metal1", "guided", "minimise"}
WHOLE = {"seed", "rlimit", "guided_orders", "lower_bound_sites", "width_sites", "exit_status"}

NUMBER = r"\d+(?:\.\d+)?(?:e[+-]?\d+)?"
RESULT = r"(?P<result>sat|unsat|unknown)"
CHECKS = {
    "sites": re.compile(
        rf"sites (?P<sites>\d+) width_um {NUMBER} result {RESULT} rlimit_used (?P<rlimit>\d+) seconds (?P<seconds>{NUMBER})"),
    "relaxation": re.compile(
        rf"relaxation sites (?P<sites>\d+) result {RESULT} rlimit_used (?P<rlimit>\d+) seconds (?P<seconds>{NUMBER})"
        r"(?: core (?P<core>[^\s,]+(?:,[^\s,]+)*))?"),
    "metal1": re.compile(
        rf"metal1 sites (?P<sites>\d+) result {RESULT} rlimit_used (?P<rlimit>\d+) seconds (?P<seconds>{NUMBER})"),
    "guided": re.compile(
        rf"guided sites (?P<sites>\d+) attempt (?P<attempt>\d+) (?P<step>result|relaxation) {RESULT} "
        rf"rlimit_used (?P<rlimit>\d+) seconds (?P<seconds>{NUMBER})"),
    "minimise": re.compile(
        rf"minimise blocked_tracks (?P<blocked>\d+) result {RESULT} rlimit_used (?P<rlimit>\d+) seconds (?P<seconds>{NUMBER})"),
}

# single lines whose value has a fixed form
VALUES = {
    "blocked_tracks": re.compile(r"\d+ (least|not minimised, the limit is (\d+|none))"),
    "proof_below": re.compile(r"unsat (relaxation|full)|unknown at \d+ sites|not run, the width is given"),
    "model_check": re.compile(r"pass"),
    "lemma_check": re.compile(r"pass"),
}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
COLUMNS = ["case", "devices", "fingers", "sites", "check", "result", "rlimit used", "seconds", "width found",
           "total time"]


class TableError(Exception):
    pass


def read_lines(path):
    """The file's lines with their numbers; a missing or empty file is an error."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read, {error}")
    if not text.strip():
        raise TableError(f"{path}: empty")
    return list(enumerate(text.splitlines(), 1))


def keyed_lines(path, known):
    """(number, key, value, line) of each line, with the key checked against the known list."""
    seen = {}
    for number, line in read_lines(path):
        where = f"{path}:{number}"
        if not line.strip():
            raise TableError(f"{where}: blank line")
        key, _, value = line.partition(" ")
        if key not in known:
            raise TableError(f"{where}: unknown key '{key}'")
        if not value.strip():
            raise TableError(f"{where}: garbled '{line}', the key has no value")
        if key in WHOLE and not value.isdigit():
            raise TableError(f"{where}: garbled '{line}', {key} takes one whole number")
        if key in seen and key not in REPEATED:
            raise TableError(f"{where}: a second {key} line, after line {seen[key]}")
        seen.setdefault(key, number)
        yield number, key, value, line


def read_report(path, case):
    report = {"checks": []}
    for number, key, value, line in keyed_lines(path, REPORT_KEYS):
        if key in CHECKS:
            match = CHECKS[key].fullmatch(line)
            if not match:
                raise TableError(f"{path}:{number}: garbled check line '{line}'")
            report["checks"].append(dict(match.groupdict(), kind=key))
        else:
            if key in VALUES and not VALUES[key].fullmatch(value):
                raise TableError(f"{path}:{number}: garbled '{line}'")
            report[key] = value

    if "cell" in report and report["cell"] != case:
        raise TableError(f"{path}: cell {report['cell']}, but the case is {case}")

    # names of the checks in the table
    for check in report["checks"]:
        kind = check["kind"]
        if kind == "sites":
            check["kind"] = "full"
        elif kind == "metal1":
            check["kind"] = "Metal1 only"
        elif kind == "guided":
            step = "routed order" if check["step"] == "result" else "relaxation for an order"
            check["kind"] = f"guided {check['attempt']}, {step}"
    return report


def read_run(path):
    run = {key: value for _, key, value, _ in keyed_lines(path, RUN_KEYS)}
    for key in RUN_KEYS:
        if key not in run:
            raise TableError(f"{path}: no {key} line")
    if not re.fullmatch(NUMBER, run["wall_seconds"]):
        raise TableError(f"{path}: garbled wall_seconds '{run['wall_seconds']}'")
    return run


def count_devices(path):
    """Devices and fingers of the MOS lines of a netlist."""
    devices = fingers = 0
    for number, line in read_lines(path):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].startswith("+"):
            raise TableError(f"{path}:{number}: a continuation line, which this count does not join")
        if not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MODELS:
            raise TableError(f"{path}:{number}: not a {' or '.join(MODELS)} line: '{line}'")
        params = dict(word.partition("=")[::2] for word in words[6:])
        ng = params.get("ng", "1")
        if not ng.isdigit() or int(ng) < 1:
            raise TableError(f"{path}:{number}: ng={ng} is not a whole number of fingers")
        devices += 1
        fingers += int(ng)
    if not devices:
        raise TableError(f"{path}: no MOS device lines")
    return devices, fingers


def case_rows(folder, case):
    report_path = folder / f"{case}.report"
    run_path = folder / f"{case}.run"
    report = read_report(report_path, case)
    run = read_run(run_path)
    devices, fingers = count_devices(folder / f"{case}.spice")

    # the engine's status and its report must agree
    status = int(run["exit_status"])
    if status == 0:
        if "error" in report or "width_sites" not in report or "model_check" not in report:
            raise TableError(f"{report_path}: the engine exited 0, but the report lacks a width or model check, "
                             "or holds an error")
        width = f"{report['width_sites']} sites"
    elif status == 1:
        if "error" not in report:
            raise TableError(f"{report_path}: the engine exited 1, but the report holds no error line")
        width = f"none ({report['error']})"
    else:
        raise TableError(f"{run_path}: exit status {status} is no result, the engine crashed or was called "
                         f"wrongly (see {folder / (case + '.log')})")

    rows = []
    for check in report["checks"] or [None]:
        row = [""] * len(COLUMNS)
        if check:
            kind = check["kind"]
            if kind == "minimise":
                kind = f"minimise, {check['blocked']} blocked tracks"
            result = check["result"]
            if check.get("core"):
                result += f" (core {', '.join(check['core'].split(','))})"
            row[3:8] = [check.get("sites") or "", kind, result, f"{int(check['rlimit']):,}",
                        f"{float(check['seconds']):.2f}"]
        rows.append(row)
    rows[0][0:3] = [case, str(devices), str(fingers)]
    rows[0][8:10] = [width, f"{float(run['wall_seconds']):.1f} s"]
    return rows


def table(folder, cases):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for case in cases:
        for row in case_rows(folder, case):
            lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: scaling_table.py FOLDER CASE...")
    try:
        sys.stdout.write(table(pathlib.Path(sys.argv[1]), sys.argv[2:]))
    except TableError as error:
        sys.exit(f"scaling_table.py: {error}")


if __name__ == "__main__":
    main()
