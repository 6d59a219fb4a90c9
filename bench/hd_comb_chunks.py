#!/usr/bin/env python3
"""Splits the cells of configs/hd_comb.yaml into chunks for bench/hd_comb.sh: every family's smallest
cell first (so that a run stopped early has covered the most families), then the others, each chunk a
configuration of its own with the same corners and grids and the run's one result cache.

Usage: hd_comb_chunks.py OUT CHUNK_SIZE   (reads OUT/logic/functions.csv: the cells logic took)
Writes OUT/chunks/NN.yaml and prints their paths in run order."""
import csv
import os
import re
import sys

out, size = sys.argv[1], int(sys.argv[2])
src = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "configs", "hd_comb.yaml")
cells = []
with open(os.path.join(out, "logic", "functions.csv")) as f:
    for row in csv.DictReader(f):
        if row["cell"] not in cells:
            cells.append(row["cell"])
if not cells:
    sys.exit("hd_comb_chunks.py: no cell in %s/logic/functions.csv" % out)


def family(cell):
    m = re.match(r"sky130_fd_sc_hd__(.*)_(\d+)$", cell)
    return (m.group(1), int(m.group(2))) if m else (cell, 0)


smallest = {}
for c in cells:
    fam, drive = family(c)
    if fam not in smallest or drive < family(smallest[fam])[1]:
        smallest[fam] = c
first = [c for c in cells if smallest[family(c)[0]] == c]
order = first + [c for c in cells if c not in first]

# Every key of configs/hd_comb.yaml but the cells, as written.
keep = [l for l in open(src) if not l.startswith("#") and not l.startswith("cells:")]
os.makedirs(os.path.join(out, "chunks"), exist_ok=True)
cache = os.path.abspath(os.path.join(out, "cache"))
for n in range(0, len(order), size):
    path = os.path.join(out, "chunks", "%02d.yaml" % (n // size))
    with open(path, "w") as f:
        f.write("# Chunk %d of configs/hd_comb.yaml (bench/hd_comb_chunks.py)\n" % (n // size))
        f.write("cells: [%s]\n" % ", ".join(c.replace("sky130_fd_sc_hd__", "") for c in order[n:n + size]))
        f.writelines(keep)
        f.write("cache_dir: %s\n" % cache)
    print(path)
