#!/usr/bin/env python3
"""Read level from a read sweep."""
import sys


def load(path):
    rows = []
    for line in open(path):
        parts = line.split()
        if len(parts) == 3 and parts[0].isdigit():
            rows.append((float(parts[1]), float(parts[2])))
    return rows


def lowest_level(rows, sense=1.65):
    # interpolate the SN level where the line ends exactly at the sense point
    for (level_a, line_a), (level_b, line_b) in zip(rows, rows[1:]):
        if line_a >= sense > line_b:
            return level_a + (line_a - sense) * (level_b - level_a) / (line_a - line_b)
    return None


for path in sys.argv[1:]:
    rows = load(path)
    print(f"{path}: lowest SN that reads 1 = {lowest_level(rows):.3f} V")
