"""Write the run folder and the broken inputs of the burst tests."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FOLDER = HERE / "burst_run"
NOTE = "* written by tests/cases/burst_cases.py\n"
COLUMNS = "time v(xtx.vddv) v(xtx.vddp) v(xtx.vddn)\n"

# rail levels at the end of a 10 us sleep, each falling on a straight line from 1.8 V
END_LEVELS = {"vddv": 1.1, "vddp": 1.7, "vddn": 1.79}


def sleep_rows():
    """Rails full until enable falls at 225 ns, then straight lines to END_LEVELS."""
    times = np.concatenate(([0.0, 220e-9, 225e-9], 225e-9 + np.arange(1, 101) * 100e-9))
    rows = []
    for moment in times:
        fraction = max(0.0, moment - 225e-9) / 10e-6
        levels = [1.8 + (END_LEVELS[rail] - 1.8) * fraction for rail in ("vddv", "vddp", "vddn")]
        rows.append(f"{moment:.12e} " + " ".join(f"{level:.12e}" for level in levels))
    return rows


def main():
    FOLDER.mkdir(exist_ok=True)
    (FOLDER / "README.md").write_text(
        "# Burst model test run\n\nWritten by `tests/cases/burst_cases.py`. It stands in for a run folder of "
        "`lorimp.burst` with round figures: 160 pJ of wake, 10 pJ a settled pulse, 2 pF a MIM, "
        "1 nA of standby current, and rails that fall on straight lines from 1.8 V to 1.1, 1.7 "
        "and 1.79 V in the 10 us after enable falls.\n")
    (FOLDER / "burst.log").write_text(
        NOTE + "rails_start_mv = 0.5\nburst_energy_pj = 480\nenergy_per_pulse_pj = 15\n"
        "wake_energy_pj = 160\nsettled_pulse_pj = 10\n")
    (FOLDER / "mim.log").write_text(NOTE + "mim0_ff = 2000\n")
    (FOLDER / "balance.log").write_text(
        NOTE + "standby_current_ua = 0.001\nstart_vddv_mv = 100\nend_vddv_mv = 100\n"
        "start_vddp_mv = 100\nend_vddp_mv = 101\nstart_vddn_mv = 100\nend_vddn_mv = 100\n")
    (FOLDER / "sleep.txt").write_text(COLUMNS + "\n".join(sleep_rows()) + "\n")
    print(f"wrote {FOLDER.name}/")

    # broken copies of single files
    rows = sleep_rows()
    rows[40] = rows[40].replace("e-06", "x-06", 1)
    (HERE / "burst_garbled_sleep.txt").write_text(COLUMNS + "\n".join(rows) + "\n")
    (HERE / "burst_truncated_balance.log").write_text(
        NOTE + "standby_current_ua = 0.001\nstart_vddv_mv = 100\n")
    (HERE / "burst_failed_burst.log").write_text(
        NOTE + "Error: burst measures failed or the rails did not start below 50 mV\nrails_start_mv = 0.5\n")
    (HERE / "burst_drifting_balance.log").write_text(
        NOTE + "standby_current_ua = 0.001\nstart_vddv_mv = 100\nend_vddv_mv = 100\n"
        "start_vddp_mv = 100\nend_vddp_mv = 130\nstart_vddn_mv = 100\nend_vddn_mv = 100\n")
    (HERE / "burst_transient_op_balance.log").write_text(
        NOTE + "Note: Transient op started\nNote: Transient op finished successfully\n"
        + (FOLDER / "balance.log").read_text().replace(NOTE, ""))
    print("wrote burst_garbled_sleep.txt, burst_truncated_balance.log, burst_failed_burst.log, "
          "burst_drifting_balance.log, burst_transient_op_balance.log")


if __name__ == "__main__":
    main()
