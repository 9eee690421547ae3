"""Plate switch states of the mode-change bench: whole windows, one plate at vss, vss-to-reference gaps."""

import sys

import numpy as np

from .selftest import named_columns, post_main

COLUMNS = ("top_pull", "bot_pull", "top_ref_b", "bot_ref", "top_return_b", "bot_return", "pt", "pt_b")

# each switch of a plate, with the gate level that closes it: True for an nmos gate, False for a pmos
PLATES = {
    "top": {"vss": ("top_pull", True),
            "references": (("top_ref_b", False), ("top_return_b", False), ("pt", True))},
    "bot": {"vss": ("bot_pull", True),
            "references": (("bot_ref", True), ("bot_return", True), ("pt_b", False))},
}


def intervals(time, gate, threshold, active_high):
    """(start, end) of every interval in which the switch is closed, edges interpolated at threshold.

    An interval still open at either end of the record ends there.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(gate, dtype=float) - threshold
    if not active_high:
        level = -level
    closed = level > 0
    found = []
    start = time[0] if closed[0] else None
    for index in np.nonzero(closed[1:] != closed[:-1])[0]:
        crossing = time[index] + level[index] / (level[index] - level[index + 1]) * (time[index + 1] - time[index])
        if closed[index + 1]:
            start = crossing
        else:
            found.append((start, crossing))
            start = None
    if start is not None:
        found.append((start, time[-1]))
    return found


def gap(first, second):
    """Smallest distance between any interval of first and any of second; zero where they overlap."""
    smallest = np.inf
    for start, end in first:
        for other_start, other_end in second:
            smallest = min(smallest, max(other_start - end, start - other_end, 0.0))
    return smallest


def most_at_once(interval_lists, time):
    """Largest number of the given switches closed at the same instant of the record."""
    count = np.zeros(len(time), dtype=int)
    time = np.asarray(time, dtype=float)
    for found in interval_lists:
        for start, end in found:
            count += (time >= start) & (time <= end)
    return int(count.max())


def figures(data, vdd, start):
    threshold = vdd / 2
    time = data["top_pull"][0]
    keep = time >= start
    if not np.any(keep):
        raise ValueError("record ends before the first period counted")
    pulls = {}
    gaps = []
    for plate, switches in PLATES.items():
        name, high = switches["vss"]
        pulls[plate] = intervals(data[name][0][keep], data[name][1][keep], threshold, high)
        references = []
        for reference, reference_high in switches["references"]:
            references += intervals(data[reference][0][keep], data[reference][1][keep], threshold, reference_high)
        if pulls[plate]:
            gaps.append(gap(pulls[plate], references))
    every_pull = pulls["top"] + pulls["bot"]
    if not every_pull:
        raise ValueError("no plate was pulled to vss in the record")
    lengths = np.array([end - start for start, end in every_pull])
    return {
        "pull_count": len(every_pull),
        "pull_ratio_min": float(lengths.min() / lengths.max()),
        "plates_at_vss_max": most_at_once([pulls["top"], pulls["bot"]], time[keep]),
        "vss_gap_min_ns": float(min(gaps)) * 1e9,
    }


def read_record(path):
    return named_columns(path, COLUMNS)


def main(argv=None):
    post_main(argv, "plate switch states while the self-test pins toggle", "self_test_modes.dat", COLUMNS,
              "mode-change bench", lambda data, period, vdd: figures(data, vdd, start=period))


if __name__ == "__main__":
    sys.exit(main())
