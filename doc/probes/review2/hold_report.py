#!/usr/bin/env python3
"""Hold figures from wrdata files of SN."""
import sys


def load(path):
    rows = []
    for line in open(path):
        parts = line.split()
        if len(parts) >= 2:
            rows.append((float(parts[0]), float(parts[1])))
    return rows


def value_at(rows, time):
    for (t_a, v_a), (t_b, v_b) in zip(rows, rows[1:]):
        if t_a <= time <= t_b:
            return v_a + (v_b - v_a) * (time - t_a) / (t_b - t_a)
    return None


def first_fall(rows, level, after=0.0):
    for (t_a, v_a), (t_b, v_b) in zip(rows, rows[1:]):
        if t_b > after and v_a >= level > v_b:
            return t_a + (v_a - level) * (t_b - t_a) / (v_a - v_b)
    return None


if __name__ == "__main__":
    read_level = float(sys.argv[1])
    release = float(sys.argv[2])
    for path in sys.argv[3:]:
        rows = load(path)
        written = value_at(rows, release + 0.2e-6)
        crossing = first_fall(rows, read_level, after=release)
        hold = "beyond run" if crossing is None else f"{(crossing - release) * 1e3:.4f} ms"
        end = rows[-1][0]
        at_5ms = value_at(rows, release + 5e-3) if end >= release + 5e-3 else None
        text = f"{path}: written {written:.4f} V, hold to {read_level} V {hold}"
        if at_5ms is not None:
            text += f", SN at 5 ms {at_5ms:.4f} V"
        print(text + f", SN at end ({end * 1e3:.2f} ms) {rows[-1][1]:.4f} V")
