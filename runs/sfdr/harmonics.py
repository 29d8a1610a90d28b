"""Harmonics of the SFDR record, for the third-harmonic study at ss_cold."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from measure.samples import held  # noqa: E402
from measure.sfdr import RECORD, sfdr_db  # noqa: E402
from measure.waveform import MeasureError, read  # noqa: E402


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        _, _, y, _ = held(folder / "sfdr.txt")
        value, spur_bin, amplitude = sfdr_db(y)
        points = len(read(folder / "sfdr.txt", [])["time"])
    except MeasureError as error:
        print(f"harmonics: {error}", file=sys.stderr)
        return 1

    # Report each harmonic's amplitude, and its phase against the tone's own at that order
    spectrum = np.fft.rfft(y[-RECORD:]) * 2 / RECORD
    tone_phase = np.angle(spectrum[1])
    print(f"sfdr_db = {value:.4f}")
    print(f"sfdr_spur_bin = {spur_bin}")
    print(f"tone_vpk = {amplitude:.6f}")
    for order in (2, 3, 5):
        level = abs(spectrum[order])
        phase = np.degrees(np.angle(spectrum[order]) - order * tone_phase)
        print(f"hd{order}_uvpk = {level * 1e6:.2f}")
        print(f"hd{order}_dbc = {20 * np.log10(level / amplitude):.2f}")
        print(f"hd{order}_phase_deg = {(phase + 180) % 360 - 180:.1f}")
    print(f"time_points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
