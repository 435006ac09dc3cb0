"""Write the run folder and the broken logs of the burst tests."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
FOLDER = HERE / "burst_run"
NOTE = "* written by tests/cases/burst_cases.py\n"

# round figures: 10 pJ a settled pulse and 20 pJ of enable cycle
ONE = "burst_pulses = 1\nrails_start_mv = 0.5\ntail_current_ua = 0.05\nburst_energy_pj = 30\nenergy_per_pulse_pj = 30\n"
LONG = ("burst_pulses = 32\nrails_start_mv = 0.5\ntail_current_ua = 0.05\nburst_energy_pj = 340\n"
        "energy_per_pulse_pj = 10.625\nsettled_pulse_pj = 10\nenergy_ratio = 1.0625\ncycle_overhead_pj = 20\n")


def main():
    FOLDER.mkdir(exist_ok=True)
    (FOLDER / "README.md").write_text(
        "# Burst test run\n\nWritten by `tests/cases/burst_cases.py`. It stands in for a run folder of "
        "`lorimp.burst` with round figures: 10 pJ a settled pulse and 20 pJ for the enable cycle, "
        "in bursts of 1 and 32 pulses.\n")
    (FOLDER / "burst_1.log").write_text(NOTE + ONE)
    (FOLDER / "burst_32.log").write_text(NOTE + LONG)
    print(f"wrote {FOLDER.name}/")

    # broken copies of the 32-pulse log
    (HERE / "burst_failed.log").write_text(
        NOTE + "Error: the header still conducts at the end of the run\n" + LONG)
    (HERE / "burst_garbled.log").write_text(NOTE + LONG.replace("burst_energy_pj = 340", "burst_energy_pj = 3x0"))
    (HERE / "burst_wrong_length.log").write_text(NOTE + LONG.replace("burst_pulses = 32", "burst_pulses = 16"))
    print("wrote burst_failed.log, burst_garbled.log, burst_wrong_length.log")


if __name__ == "__main__":
    main()
