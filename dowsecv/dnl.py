"""Offset-trim linearity from the capacitance that each magnitude code presents to the summing node."""

import argparse
import os
import sys

import numpy as np

BITS = 5


def read_codes(path):
    """Lines of `code capacitance`; every magnitude code exactly once, matched by value."""
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected two columns")
            try:
                code, value = float(words[0]), float(words[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsable number") from None
            if code != int(code) or not 0 <= code < 2 ** BITS:
                raise ValueError(f"{path}:{number}: code {words[0]} out of range")
            if not np.isfinite(value):
                raise ValueError(f"{path}:{number}: capacitance is not finite")
            if int(code) in table:
                raise ValueError(f"{path}:{number}: code {int(code)} given twice")
            table[int(code)] = value
    missing = sorted(set(range(2 ** BITS)) - set(table))
    if missing:
        raise ValueError(f"{path}: no value for codes {missing}")
    return table


def signed_charge(table):
    """Charge per volt of plate swing for the signed codes -31..31; the sign bit flips the drive phase."""
    top = 2 ** BITS - 1
    codes = np.arange(-top, top + 1)
    return codes, np.array([np.copysign(table[abs(code)], code if code else 1) for code in codes])


def linearity(table):
    """Largest |DNL| in LSB and whether every signed step moves the same way."""
    codes, charge = signed_charge(table)
    steps = np.diff(charge)
    lsb = (charge[-1] - charge[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise ValueError("trim array does not add charge with code")
    return float(np.max(np.abs(steps / lsb - 1))), bool(np.all(steps > 0))


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset-trim DNL and monotonicity")
    parser.add_argument("table", nargs="?", help="file of `magnitude_code capacitance_F` lines",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trim_charge.dat"))
    args = parser.parse_args(argv)
    dnl, monotonic = linearity(read_codes(args.table))
    print(f"dnl_max_lsb = {dnl:.5f}")
    print(f"monotonic = {int(monotonic)}")


if __name__ == "__main__":
    sys.exit(main())
