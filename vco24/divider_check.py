"""Compares divider bench runs made with other kick sizes, signs, phase counts or steps against a base run.

Each folder holds divider_with.json and divider_without.json as the divider bench writes them.
For every core and kicked node it prints the rms difference of dphi/dq from the base run, as a
share of the base run's rms, with the other run's samples interpolated onto the base phases.
"""

import argparse
import json
import math
import os
import sys

import numpy as np

from vco24 import noise
from vco24.measure import MeasureError


def load(folder, tag):
    path = os.path.join(folder, f"divider_{tag}.json")
    try:
        with open(path) as handle:
            record = json.load(handle)
        isf = {node: (np.array(pair[0], dtype=float), np.array(pair[1], dtype=float)) for node, pair in record["isf"].items()}
        return record["figures"]["pn_dbc"], isf
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        raise MeasureError(f"{path}: {error}") from None


def isf_difference(base, other):
    """rms of other - base over the base phases, as a share of the rms of base."""
    phases, values = base
    theirs = noise.periodic_interp(other[0], other[1], phases)
    scale = math.sqrt(noise.cycle_mean(phases, values ** 2))
    if scale <= 0:
        raise MeasureError("the base run has no sensitivity on this node")
    return math.sqrt(noise.cycle_mean(phases, (theirs - values) ** 2)) / scale


def compare(base_folder, folders):
    rows = []
    for folder in [base_folder, *folders]:
        row = {"run": folder}
        for tag in ("with", "without"):
            pn, isf = load(folder, tag)
            row[f"pn_{tag}_dbc"] = pn
            if folder != base_folder:
                _, base_isf = load(base_folder, tag)
                if set(isf) != set(base_isf):
                    raise MeasureError(f"{folder}: kicked nodes {sorted(isf)} differ from the base run's")
                for node in base_isf:
                    row[f"{tag}_{node}_pct"] = 100 * isf_difference(base_isf[node], isf[node])
        row["pn_gain_db"] = row["pn_without_dbc"] - row["pn_with_dbc"]
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base")
    parser.add_argument("runs", nargs="+")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.base, args.runs)
    except MeasureError as error:
        print(f"divider_check: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(", ".join(f"{key} {value:.3f}" if isinstance(value, float) else f"{key} {value}" for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
