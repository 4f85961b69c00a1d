import sys
rows, cols = 6, 11
centre = {(2, 5): "A", (3, 5): "B"}
cells = [(r, c) for r in range(rows) for c in range(cols) if (r, c) not in centre]
# point-symmetric pairs about the array centre
pairs, seen = [], set()
for r, c in cells:
    if (r, c) in seen:
        continue
    mate = (rows - 1 - r, cols - 1 - c)
    seen |= {(r, c), mate}
    pairs.append(((r, c), mate))
grid = {}
grid.update(centre)
for index, (p, q) in enumerate(pairs):
    r, c = p
    group = str(1 + index % 4)
    grid[p] = grid[q] = group
counts = {}
for v in grid.values():
    counts[v] = counts.get(v, 0) + 1
print(counts)
for g in "1234":
    pts = [k for k, v in grid.items() if v == g]
    print(g, sum(r for r, c in pts) / len(pts), sum(c for r, c in pts) / len(pts))
lines = [".subckt ta_sinks X1 X2A X2B VBN VSS", "* Written by gen_sinks.py, so change the script rather than this file", ""]
lines.append("* Common-centroid plan, one letter per unit, D dummy, 1 to 4 the IB1 groups on X1")
lines.append("* and A, B the IB2 units on X2A and X2B. Rows are listed top to bottom.")
full = []
for r in range(-1, rows + 1):
    row = ""
    for c in range(-1, cols + 1):
        row += grid.get((r, c), "D") if 0 <= r < rows and 0 <= c < cols else "D"
    full.append(row)
    lines.append("*   " + " ".join(row))
lines.append("")
count = {"D": 0, "1": 0, "2": 0, "3": 0, "4": 0, "A": 0, "B": 0}
for r in range(-1, rows + 1):
    lines.append(f"* ROW {r + 2}")
    for c in range(-1, cols + 1):
        label = grid.get((r, c), "D") if 0 <= r < rows and 0 <= c < cols else "D"
        count[label] += 1
        size = "w=3.5u l=10u"
        if label == "D":
            name, drain, gate, note = f"XMD{count['D']}", "VSS", "VSS", "dummy, off"
        elif label in "AB":
            name, drain, gate, note = f"XM2{label}", f"X2{label}", "VBN", f"IB2{label.lower()} unit, 5 uA"
        else:
            name, drain, gate, note = f"XM1G{label}U{count[label]}", "X1", "VBN", f"IB1 group {label}, 5 uA"
        lines.append(f"{name} {drain} {gate} VSS VSS sg13_lv_nmos {size} ; {note}")
    lines.append("")
lines.append(".ends")
open(sys.argv[1] if len(sys.argv) > 1 else "/work/main/cells/ta_sinks.spice", "w").write("\n".join(lines) + "\n")
