# ---------------------------------------------------------------------------
# plot_records.py  reads the model records for the plots
# ---------------------------------------------------------------------------

import csv
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


@dataclass
class Record:
    source: str
    rows: list


def read_record(path):
    """Rows of a record CSV and its first line (corner, commit, command), None when it is missing."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{path}: no run line")
    return Record(lines[0][2:], list(csv.DictReader(lines[1:])))


def caption(found, command):
    commits = sorted({record.source.split(", ")[1] for record in found.values()})
    missing = [corner for corner in CORNERS if corner not in found]
    text = f"{command} on {' and '.join(commits) if commits else 'no record'}"
    if missing:
        text += f"; no record at {', '.join(missing)}"
    return text + " (drawn by doc/plot_*.py from build/records)"
