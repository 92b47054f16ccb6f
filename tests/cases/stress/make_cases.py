#!/usr/bin/env python3
"""Writes the stress measurement's test inputs (ASCII and binary raw files) in the folder given, this one by default; the tests write them to a temporary folder."""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TIME = np.linspace(0.0, 1e-6, 201)


def write_raw(folder, name, vectors, binary=False):
    names = ["time"] + list(vectors)
    table = np.column_stack([TIME] + [vectors[key] for key in vectors])
    header = [
        "Title: stress measurement test case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(TIME)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{key}\t{'time' if index == 0 else 'voltage'}" for index, key in enumerate(names)]
    with open(os.path.join(folder, name), "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                handle.write(f" {index}\t{row[0]:.15e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())
                handle.write(b"\n")


def main(folder=HERE):
    phase = 2 * np.pi * 2e6 * TIME
    zero = np.zeros_like(TIME)

    # sine of 1.2 V amplitude around 0.3 V on the source of the stage-2 nmos, 1.2 V elsewhere: peak 2.1 V
    base = {
        "v(vdd)": zero + 1.2,
        "v(vout)": zero + 4.0,
        "v(xdut.xpump.xcore.s1)": zero + 1.2,
        "v(xdut.xpump.xcore.a2)": 0.3 + 1.2 * np.sin(phase),
        "v(xdut.xpump.xcore.b2)": zero + 1.2,
        "v(xdut.xpump.xcore.w2)": zero + 1.2,
        "v(xdut.xpump.xcore.cb2)": zero + 4.0,
        "v(xdut.xdischarge.n1)": zero + 3.5,
    }
    write_raw(folder, "sine.raw", base)
    write_raw(folder, "sine_binary.raw", base, binary=True)

    # bulk 1.1 V above the other terminals: each pair that holds it comes out negative
    negative = dict(base)
    negative["v(xdut.xpump.xcore.a2)"] = zero + 1.2
    negative["v(xdut.xpump.xcore.w2)"] = 1.2 + 1.1 * np.clip(TIME / 5e-7, 0, 1)
    write_raw(folder, "negative.raw", negative)

    # pmos source 0.3 V above its NWell, every nmos junction at zero bias
    forward = dict(base)
    forward["v(vdd)"] = zero + 1.5
    forward["v(xdut.xpump.xcore.a2)"] = zero + 1.2
    write_raw(folder, "forward.raw", forward)

    # garbled: a value field that is not a number
    write_raw(folder, "garbled.raw", base)
    path = os.path.join(folder, "garbled.raw")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("1.200000000000000e+00", "1.2OOe+00", 3))

    # short binary data
    write_raw(folder, "short_binary.raw", base, binary=True)
    path = os.path.join(folder, "short_binary.raw")
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:-100])


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
