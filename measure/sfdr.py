"""Spurious-free dynamic range of the sampled output for a tone at fclk/64."""

import os
import sys
from pathlib import Path

import numpy as np

from .samples import held
from .waveform import MeasureError

RECORD = 64
TONE_BIN = 1
SPUR_BINS = range(2, 33)


def sfdr_db(y):
    """SFDR of the last 64 samples, coherent and unwindowed: the tone in bin 1, spurs in bins 2 to 32."""
    if len(y) < RECORD:
        raise MeasureError(f"{len(y)} samples, fewer than the {RECORD} of a record")
    spectrum = np.abs(np.fft.rfft(y[-RECORD:]))
    amplitude = 2 * spectrum[TONE_BIN] / RECORD
    if amplitude < 1e-3:
        raise MeasureError(f"no tone in bin {TONE_BIN} ({amplitude:.3g} V peak)")
    spurs = spectrum[list(SPUR_BINS)]
    largest = SPUR_BINS[int(np.argmax(spurs))]
    return 20 * np.log10(spectrum[TONE_BIN] / max(spurs.max(), 1e-12 * spectrum[TONE_BIN])), largest, amplitude


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(f"sfdr: reading {folder / 'sfdr.txt'}", file=sys.stderr)
        _, _, y, _ = held(folder / "sfdr.txt")
        value, spur_bin, amplitude = sfdr_db(y)
    except MeasureError as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {value:.6g}")
    print(f"sfdr_spur_bin = {spur_bin}")
    print(f"sfdr_tone_vpk = {amplitude:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
