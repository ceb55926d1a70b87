"""Writes the raw-file cases in this folder. Run from the project's root: python3 tests/cases/make_cases.py"""

import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

import numpy as np  # noqa: E402

from synthetic import write_raw  # noqa: E402

DECK = """RC step, a small raw file written by ngspice itself
v1 a 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
tran 0.1n 10n
write {path} v(a) v(b)
.endc
.end
"""


def main():
    time = np.linspace(0.0, 1e-6, 11)
    small = {"time": time, "v(a)": np.sin(time * 1e6), "i(vsup)": -np.ones_like(time) * 1e-4}
    write_raw(os.path.join(HERE, "small_binary.raw"), small, binary=True)
    write_raw(os.path.join(HERE, "small_ascii.raw"), small, binary=False)

    with open(os.path.join(HERE, "small_binary.raw"), "rb") as handle:
        blob = handle.read()
    with open(os.path.join(HERE, "truncated.raw"), "wb") as handle:
        handle.write(blob[:-20])
    with open(os.path.join(HERE, "garbled.raw"), "wb") as handle:
        handle.write(blob.replace(b"No. Points: 11", b"No. Pts: eleven"))

    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "rc.sp")
        with open(deck, "w") as handle:
            handle.write(DECK.format(path=os.path.join(HERE, "ngspice_rc.raw")))
        subprocess.run(["ngspice", "-b", deck], check=True, capture_output=True)


if __name__ == "__main__":
    main()
