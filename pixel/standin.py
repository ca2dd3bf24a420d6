# ----------------------------------------------------------------------------
# standin.py  a stand-in run's figure against the specification's row
# ----------------------------------------------------------------------------
import math
import re
import sys
import tomllib


class StandinError(Exception):
    pass


# ---- Row of the limits -------------------------------------------------------
def spec_row(limits_path, name):
    try:
        with open(limits_path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandinError(f"cannot read {limits_path}: {error}") from error
    rows = [row for row in limits.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise StandinError(f"{limits_path}: {len(rows)} rows named {name}")
    row = rows[0]
    if "min" not in row and "max" not in row:
        raise StandinError(f"row {name} has no bar")
    return row


# ---- Figure from the log -----------------------------------------------------
# The deck prints each figure once as "name = number"; a second value, a
# failed measure or an aborted analysis leaves the figure unread.
def figure(log_path, name):
    try:
        text = open(log_path, errors="replace").read()
    except OSError as error:
        raise StandinError(f"cannot read {log_path}: {error}") from error
    if "simulation(s) aborted" in text or "Timestep too small" in text:
        raise StandinError(f"{log_path}: the analysis stopped")
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise StandinError(f"{log_path}: {len(values)} values of {name}")
    try:
        value = float(values[0])
    except ValueError as error:
        raise StandinError(f"{log_path}: {name} = {values[0]}") from error
    if not math.isfinite(value):
        raise StandinError(f"{log_path}: {name} is not finite")
    return value


def judge(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m pixel.standin LIMITS ROW LOG", file=sys.stderr)
        return 2
    limits_path, name, log_path = argv
    try:
        row = spec_row(limits_path, name)
        value = figure(log_path, row["figure"].split(".", 1)[1])
    except StandinError as error:
        print(f"stand-in {name}: not measured: {error}")
        return 1
    bars = " ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
    verdict = "met" if judge(row, value) else "MISSED"
    print(f"stand-in {name} = {value:.4g} {row.get('unit', '')} ({bars}): {verdict}, stand-in figure")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
