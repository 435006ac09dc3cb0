"""Write the run folder of the curve tests."""

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent / "curves_tt"
FIRST_EDGE = 150e-9
PERIOD = 100e-9
PEAK = 0.15

# VCTRL, then the positive and negative duration (None for no pulse)
SETTINGS = [(0.0, 200e-12, 210e-12), (0.9, 300e-12, None)]


def monocycle(time, centre, duration, sign):
    """Gaussian monocycle of the given 10% duration and peak magnitude."""
    a = 3.91 / duration
    shifted = a * (time - centre)
    return -sign * PEAK * np.sqrt(2) * shifted * np.exp(0.5 - shifted ** 2)


def trace(positive, negative):
    """A coarse trace up to 256 ns, 2 ps steps across both pulses, each 1 ns after its edge."""
    dense = [FIRST_EDGE + offset + np.arange(0.4e-9, 1.6e-9, 2e-12) for offset in (0.0, PERIOD)]
    coarse = np.arange(0.0, 256.5e-9, 1e-9)
    time = np.unique(np.round(np.concatenate([coarse, *dense]), 15))
    value = np.zeros_like(time)
    for offset, duration, sign in ((0.0, positive, 1), (PERIOD, negative, -1)):
        if duration is not None:
            value += monocycle(time, FIRST_EDGE + offset + 1e-9, duration, sign)
    return "time v(out)\n" + "".join(f"{t:.7e} {v:.5e}\n" for t, v in zip(time, value))


def main():
    FOLDER.mkdir(exist_ok=True)
    deck = ["curve test deck, written by curves_cases.py", ".control"]
    for number, (vctrl, positive, negative) in enumerate(SETTINGS, start=1):
        deck += [f"alter vvctrl dc = {vctrl:.6g}", "tran 1p 2.55e-07 0 500p",
                 f"wrdata curve_{number}.txt v(out)", "destroy all"]
        (FOLDER / f"curve_{number}.txt").write_text(trace(positive, negative))
        print(f"wrote curves_tt/curve_{number}.txt")
    (FOLDER / "curve.sp").write_text("\n".join(deck + [".endc", ".end"]) + "\n")
    print("wrote curves_tt/curve.sp")


if __name__ == "__main__":
    main()
