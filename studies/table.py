#!/usr/bin/env python3
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def main():
    folder, bench, *order = sys.argv[1:]
    runs = sorted(Path(folder, "spec", bench).glob("*/run.log"))
    runs.sort(key=lambda log: order.index(log.parent.name) if log.parent.name in order else len(order))
    table = {}
    for log in runs:
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                table.setdefault(match[1], {})[log.parent.name] = float(match[2])
    if not table:
        raise SystemExit(f"no figures under {folder}/spec/{bench}")

    names = [log.parent.name for log in runs]
    width = max(len(name) for name in table)
    columns = [max(10, len(name)) + 2 for name in names]
    print(" " * width + "".join(f"{name:>{column}}" for name, column in zip(names, columns)))
    for figure, values in table.items():
        cells = "".join(f"{values[name]:>{column}.4g}" if name in values else f"{'-':>{column}}"
                        for name, column in zip(names, columns))
        print(f"{figure:<{width}}{cells}")


if __name__ == "__main__":
    main()
