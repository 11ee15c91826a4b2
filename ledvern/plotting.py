"""Shared set-up of the plot scripts"""
import csv
import sys
from pathlib import Path


def run_table(table_name, script):
    """Rows of a run folder's table, the output path and a label, from the command line."""
    if len(sys.argv) not in (3, 4):
        raise SystemExit(f"usage: {script} RUN_FOLDER OUTPUT.png [LABEL]")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    label = sys.argv[3] if len(sys.argv) == 4 else folder.name
    table = folder / table_name
    print(f"reading {table}")
    rows = list(csv.DictReader(table.open()))
    if not rows:
        raise SystemExit(f"{table} holds no rows")
    output.parent.mkdir(parents=True, exist_ok=True)
    return rows, output, label
