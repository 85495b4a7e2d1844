"""The results table of the README, from a whole sign-off run's report and the pending list.

Usage: python3 tools/results.py NAME REPORT PENDING CONFIGURATION...
for example imacyc build/signoff/imacyc/report.json signoff/pending signoff/imacyc.limits.toml signoff/imacyc.toml.
It prints one Markdown row per [[spec]] row: its name, what it judges, the run's figure with its worst corner, and
the verdict; a row listed in the pending file is marked open, and one whose part is not built yet shows no figure.
The table in README.md is this output, pasted.
"""

import json
import sys
import tomllib

VERDICTS = {"pass": "met", "fail": "missed", "error": "not measured"}


def pending_rows(path, name="imacyc"):
    """{row name: reason} for the NAME:spec: keys of a pending file."""
    found, prefix = {}, f"{name}:spec:"
    with open(path) as handle:
        for line in handle:
            key, _, reason = line.strip().partition(" ")
            if key.startswith(prefix):
                found[key.removeprefix(prefix)] = reason.strip()
    return found


def rows(report, pending, configurations):
    about = {}
    for path in configurations:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                about[row["name"]] = row.get("about", "")
    items = report["checks"]["spec"]["items"]
    if not items:
        raise SystemExit("the report holds no spec items")
    for item in items:
        name, text = item["name"], item["text"]
        verdict = VERDICTS.get(item["status"], item["status"])
        if "not built yet" in pending.get(name, ""):
            text, verdict = "-", "open: not built yet"
        elif name in pending:
            verdict += ", open"
        yield name, about.get(name, ""), text, verdict


def main(arguments):
    if len(arguments) < 4:
        raise SystemExit(__doc__)
    with open(arguments[1]) as handle:
        report = json.load(handle)
    print("| Row | What it judges | Figure (worst corner) | Verdict |")
    print("|---|---|---|---|")
    for name, about, text, verdict in rows(report, pending_rows(arguments[2], arguments[0]), arguments[3:]):
        print(f"| {name} | {about} | {text} | {verdict} |")


if __name__ == "__main__":
    main(sys.argv[1:])
