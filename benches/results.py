"""Table of results from `make results`: every bench at tt_1v0_27c through `signoff sim`."""

import re
import sys
from pathlib import Path

def rows_of(table):
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{table}: no rows")
    return lines[2:]


def main(out, benches):
    out = Path(out)
    header = ["| Row | Limit | Value | Unit | Corner | Status | Run |", "|---|---|---|---|---|---|---|"]
    body = []
    for entry in benches:
        config, _, bench = entry.rpartition(":")
        config = config or "lna"
        table = Path("build/signoff") / f"{config}.sim.{bench}" / "spec" / "table.md"
        if not table.is_file():
            raise SystemExit(f"{table}: missing; run `make results`")
        for line in rows_of(table):
            cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
            row, limit, worst, unit, where, _, _, status = cells
            body.append(f"| {row} | {limit} | {worst} | {unit} | {where} | {status} | "
                        f"`signoff sim signoff/{config}.toml {bench} --corner tt_1v0_27c` |")
    text = "\n".join(header + body) + "\n"
    (out / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: results.py OUT [CONFIG:]BENCH...")
    main(sys.argv[1], sys.argv[2:])
