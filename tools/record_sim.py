#!/usr/bin/env python3
"""Write the table of a signoff sim run as a Markdown record, with the command and date that made it."""

import datetime
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: record_sim.py RUN_FOLDER COMMAND COMMIT (the commit the run read, taken before it started)")
    folder, command, commit = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    table = folder / "spec" / "table.md"
    if not table.exists():
        sys.exit(f"{table} is missing: the run did not finish")
    date = datetime.date.today().isoformat()
    print(f"# Results of `{command}`\n")
    print(f"Written by tools/record_sim.py from the run of {date} on commit {commit}, on the "
          "schematic, not the drawn core, with every failure as the run printed it.\n")
    print(table.read_text())


if __name__ == "__main__":
    main()
