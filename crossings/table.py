import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROW = re.compile(r"row (\S+), (met|missed|measured|not measured)((?: on the schematic)?): (.*)")
CLOSING = "Not a sign-off."
EXIT = re.compile(r"signoff exit (\d+)")


class RunError(RuntimeError):
    pass


# configuration

def read_config(path, root="."):
    with open(os.path.join(root, path), "rb") as handle:
        config = tomllib.load(handle)
    included = config.pop("include", [])
    rows, corners = [], {}
    for other in [included] if isinstance(included, str) else included:
        more_rows, more_corners = read_config(other, root)
        rows += more_rows
        corners |= more_corners
    rows += config.get("spec", [])
    corners |= {entry["name"]: entry for entry in config.get("corner", [])}
    return rows, corners


def bench_rows(rows, bench):
    # rows with samples are left out of every run by --samples 0
    return [row for row in rows if row.get("figure", "").rpartition(".")[0] == bench and not row.get("samples")]


def row_note(row, crossing):
    notes = []
    if row.get("corners") and crossing not in row["corners"]:
        notes.append(f"held at {', '.join(row['corners'])} only")
    if row.get("stretch"):
        notes.append("stretch")
    return ", ".join(notes)


# one run's output

def read_log(path):
    if not os.path.isfile(path):
        raise RunError(f"{path}: no log")
    with open(path, errors="replace") as handle:
        lines = [line.rstrip("\n") for line in handle]
    printed = [line for line in lines if line.strip()]
    code = EXIT.fullmatch(printed[-1]) if printed else None
    if not code:
        raise RunError(f"{path}: no exit code, so the run did not finish")
    if int(code[1]) not in (0, 1) or not any(line.startswith(CLOSING) for line in printed[:-1]):
        raise RunError(f"signoff exit {code[1]}: {printed[-2] if len(printed) > 1 else 'printed nothing'}")
    verdicts = {}
    for line in printed:
        if match := ROW.fullmatch(line):
            verdicts[match[1]] = (match[2] + match[3], match[4])
    return verdicts


def read_values(path):
    if not os.path.isfile(path):
        raise RunError(f"{path}: no values")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path}: not a table of values")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise RunError(f"{path}:{number}: {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise RunError(f"{path}:{number}: {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: value that is not finite")
            values.setdefault(fields[0], []).append(value)
    return values


def deck_conditions(path):
    if not os.path.isfile(path):
        return "no deck"
    with open(path, errors="replace") as handle:
        text = handle.read()

    def last(pattern):
        found = re.findall(pattern, text, re.M)
        return found[-1] if found else "?"

    process, vdd, temp = last(r"/corners/(\w+)\.spice$"), last(r"^\.param vdd=(\S+)"), last(r"^\.temp (\S+)")
    words = [process, f"{vdd} V", f"{temp} C"]
    res, cap = last(r"/rescap/res_([a-z]+)__cap_([a-z]+)\.spice$") if "/rescap/" in text else ("?", "?")
    if (res, cap) != ("typical", "typical"):
        words += [f"res {res}", f"cap {cap}"]
    ramp = re.findall(r"^\.param ramp=(\S+)", text, re.M)
    if ramp:
        words.append(f"ramp {float(ramp[-1]) * 1e3:g} ms")
    return ", ".join(words)


def collect(folder, crossing, bench, rows):
    run = f"{crossing}.{bench}"
    lines = []
    try:
        verdicts = read_log(os.path.join(folder, "logs", run + ".log"))
        values = read_values(os.path.join(folder, "runs", run, "spec", "values.csv"))
        fault = "" if verdicts else "signoff printed no row"
    except RunError as error:
        verdicts, values, fault = {}, {}, str(error)
    for row in bench_rows(rows, bench) or [{"name": "", "unit": ""}]:
        name = row["name"]
        line = {"crossing": crossing, "bench": bench, "row": name, "unit": row.get("unit", ""),
                "worst": "", "least": "", "greatest": "", "verdict": "failed", "note": row_note(row, crossing) if name else "", "fault": fault}
        if not fault:
            status, text = verdicts.get(name, ("", ""))
            numbers = values.get(name, [])
            if not status:
                line["fault"] = f"signoff printed no verdict for {name}"
            elif status.startswith("not measured"):
                line["fault"] = text
            elif not numbers:
                line["fault"] = f"values.csv has no value of {name}"
            else:
                line |= {"worst": text.split()[0], "least": f"{min(numbers):.7g}", "greatest": f"{max(numbers):.7g}", "verdict": status}
        lines.append(line)
    return lines


# the table

def render(lines, conditions):
    text = ["| Crossing | Conditions read from its decks |", "|---|---|"]
    text += [f"| {crossing} | {' / '.join(decks)} |" for crossing, decks in conditions.items()]
    text += ["", "| Crossing | Bench | Row | Worst | Unit | Least | Greatest | Verdict | Note |", "|---" * 9 + "|"]
    for line in lines:
        fields = [line[key] for key in ("crossing", "bench", "row", "worst", "unit", "least", "greatest", "verdict", "note")]
        text.append("| " + " | ".join(str(field).replace("|", r"\|") for field in fields) + " |")
    failed = [line for line in lines if line["verdict"] == "failed"]
    if failed:
        text += ["", "Failed runs:", ""]
        text += [f"- {line['crossing']} {line['bench']} {line['row']}: {line['fault']}".replace("  ", " ") for line in failed]
    missed = sum(line["verdict"].startswith("missed") and not line["note"] for line in lines)
    outside = sum(line["verdict"].startswith("missed") and bool(line["note"]) for line in lines)
    text += ["", f"{len(lines)} rows, {missed} missed, {len(failed)} failed" + f", {outside} missed outside their own corners or as stretch" * bool(outside)]
    return "\n".join(text) + "\n", bool(missed or failed)


def main(argv):
    parser = argparse.ArgumentParser(prog="table.py")
    parser.add_argument("folder")
    parser.add_argument("runs", nargs="+", metavar="CROSSING.BENCH")
    parser.add_argument("--config", required=True)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    rows, corners = read_config(args.config)
    lines, conditions = [], {}
    for run in args.runs:
        crossing, _, bench = run.partition(".")
        if crossing not in corners or not bench:
            raise SystemExit(f"table.py: {run} names no corner of {args.config} and bench")
        lines += collect(args.folder, crossing, bench, rows)
        deck = deck_conditions(os.path.join(args.folder, "runs", run, "spec", bench, crossing, "run.sp"))
        decks = conditions.setdefault(crossing, [])
        if deck not in decks:
            decks.append(deck)
    text, bad = render(lines, conditions)
    print(text, end="")
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
