# ----------------------------------------------------------------------------
# test_layout.py  project configuration is complete and consistent
# ----------------------------------------------------------------------------
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_every_locked_row_is_judged_or_pending():
    limits = tomllib.loads((ROOT / "signoff/pixel.limits.toml").read_text())
    pending = (ROOT / "signoff/pending").read_text().split("\n")
    keys = {line.split()[0] for line in pending if line.strip()}
    for row in limits["spec"]:
        if not row.get("stretch"):
            assert f"pixel:spec:{row['name']}" in keys


def test_pending_rows_give_a_reason():
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip():
            assert len(line.split()) >= 4, line
