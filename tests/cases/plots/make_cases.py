#!/usr/bin/env python3
"""Writes the plate-voltage test input plates.raw (ASCII raw file) in the folder given, this one by default; the tests write it to a temporary folder."""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TIME = np.linspace(0.0, 1e-6, 41)
CORE = "xdut.xpump.xcore"


def write_raw(folder, name, vectors):
    names = ["time"] + list(vectors)
    table = np.column_stack([TIME] + [vectors[key] for key in vectors])
    header = [
        "Title: plate voltage test case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(TIME)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{key}\t{'time' if index == 0 else 'voltage'}" for index, key in enumerate(names)]
    with open(os.path.join(folder, name), "wb") as handle:
        handle.write(("\n".join(header) + "\nValues:\n").encode())
        for index, row in enumerate(table):
            handle.write(f" {index}\t{row[0]:.15e}\n".encode())
            for value in row[1:]:
                handle.write(f"\t{value:.15e}\n".encode())
            handle.write(b"\n")


def main(folder=HERE):
    # main phases of 1.0 V in antiphase, stage inputs 1.2 V plus 0.9 V per stage
    da = (np.sin(2 * np.pi * 2e6 * TIME) > 0).astype(float)
    db = 1.0 - da
    inputs = [1.2 + 0.9 * stage for stage in range(6)]
    vectors = {"v(xdut.xpump.da)": da, "v(xdut.xpump.db)": db}

    # each pumped node rises 0.9 V with its own phase, so it holds its stage input across its capacitor
    for stage in range(1, 6):
        own_a, own_b = (da, db) if stage % 2 else (db, da)
        vectors[f"v({CORE}.a{stage})"] = inputs[stage - 1] + 0.9 * own_a
        vectors[f"v({CORE}.b{stage})"] = inputs[stage - 1] + 0.9 * own_b
        vectors[f"v({CORE}.ca{stage})"] = inputs[stage] - 0.8 * (1 - own_a)
        vectors[f"v({CORE}.cb{stage})"] = inputs[stage] - 0.8 * (1 - own_b)

    # one point higher on one branch: A in stage 2, B in stage 4, CA in stage 1, CB in stage 3
    low_db = int(np.argmax(db == 0))
    low_da = int(np.argmax(da == 0))
    vectors[f"v({CORE}.a2)"][low_db] += 0.3
    vectors[f"v({CORE}.b4)"][low_da] += 0.2
    vectors[f"v({CORE}.ca1)"][low_db] += 0.07
    vectors[f"v({CORE}.cb3)"][low_da] += 0.05
    write_raw(folder, "plates.raw", vectors)

    # the same without DB
    del vectors["v(xdut.xpump.db)"]
    write_raw(folder, "plates_no_phase.raw", vectors)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
