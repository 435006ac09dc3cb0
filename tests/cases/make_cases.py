"""Write the trace files of the measurement tests."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
HEADER = "time v(out)\n"


def monocycle(time, duration, amplitude, sign=1):
    """Gaussian monocycle -2 a^2 A t exp(-a^2 t^2) of the given 10% duration."""
    a = 3.91 / duration
    return -sign * 2 * a * a * amplitude * time * np.exp(-(a * time) ** 2)


def write(name, rows):
    text = HEADER + "".join(f"{t:.6e} {v:.6e}\n" for t, v in rows)
    (HERE / name).write_text(text)
    print(f"wrote {name}")


def main():
    time = np.arange(-1e-9, 1e-9, 1e-12)
    shifted = time + 1e-9
    write("monocycle_positive.txt", zip(shifted, monocycle(time, 235e-12, 1e-10, 1)))
    write("monocycle_negative.txt", zip(shifted, monocycle(time, 235e-12, 1e-10, -1)))
    write("truncated.txt", list(zip(shifted, monocycle(time, 235e-12, 1e-10, 1)))[:1000])
    (HERE / "garbled.txt").write_text(HEADER + "0.0 0.0\n1e-12 0.1\n2e-12 x7\n3e-12 0.2\n")
    print("wrote garbled.txt")
    (HERE / "ragged.txt").write_text(HEADER + "0.0 0.0\n1e-12\n2e-12 0.1\n3e-12 0.2\n")
    print("wrote ragged.txt")


if __name__ == "__main__":
    main()
