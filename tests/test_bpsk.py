"""Tests of the BPSK bench's error count."""

import numpy as np
import pytest

from lorimp import measure
from lorimp.benches import bpsk

VDD = 1.8


def monocycle(time, centre, sign, duration=235e-12, amplitude=0.25):
    a = 3.91 / duration
    shifted = time - centre
    return -sign * amplitude * np.sqrt(2 * np.e) * a * shifted * np.exp(-(a * shifted) ** 2)


def trace(bits, enabled, glitch=None):
    """Clock rising at 50 ns and every 100 ns, one pulse 1 ns after each enabled rising edge."""
    stop = 50e-9 + len(bits) * 100e-9
    time = np.arange(0, stop, 2e-12)
    phase = np.mod(time - 50e-9, 100e-9)
    clock = np.where((time >= 50e-9) & (phase < 50e-9), VDD, 0.0)
    data = np.zeros_like(time)
    enable = np.zeros_like(time)
    out = np.zeros_like(time)
    for number, (bit, on) in enumerate(zip(bits, enabled)):
        edge = 50e-9 + number * 100e-9
        period = (time >= edge - 25e-9) & (time < edge + 75e-9)
        data[period] = VDD * bit
        enable[period] = VDD * on
        if on:
            out += monocycle(time, edge + 1e-9, 1 if bit else -1)
    if glitch is not None:
        out += monocycle(time, glitch, 1, amplitude=0.06)
    return {"time": time, "v(out)": out, "v(clk)": clock, "v(data)": data, "v(en)": enable}


def test_clean_pattern_has_no_errors():
    print("counting a clean pattern")
    errors, sent, least, falling = bpsk.count_errors(trace([1, 0, 1, 0], [1, 1, 1, 0]))
    assert (errors, sent, falling) == (0, 3, 0)
    assert least == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("delay", [0.5e-9, 3e-9])
def test_pulse_on_falling_edge_counts(delay, capsys):
    print("counting a pulse after a falling CLK edge")
    errors, _, _, falling = bpsk.count_errors(trace([1, 0, 1, 0], [1, 1, 1, 0], glitch=200e-9 + delay))
    assert (errors, falling) == (1, 1)
    assert "falling edge" in capsys.readouterr().out


def test_pulse_after_enable_falls_counts():
    print("counting a pulse after enable falls")
    errors, _, _, falling = bpsk.count_errors(trace([1, 0, 1, 0], [1, 1, 1, 0], glitch=351e-9))
    assert (errors, falling) == (1, 0)


def test_wrong_polarity_counts():
    print("counting a pulse of the wrong polarity")
    signals = trace([1, 0, 1, 0], [1, 1, 1, 0])
    signals["v(data)"] = VDD - signals["v(data)"]
    errors, _, _, _ = bpsk.count_errors(signals)
    assert errors == 3


def test_enable_that_never_falls_fails():
    print("refusing a pattern whose enable never falls")
    with pytest.raises(measure.TraceError):
        bpsk.count_errors(trace([1, 0, 1], [1, 1, 1]))
