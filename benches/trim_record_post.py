"""Figures of the trim record: the step, its worst deviation, monotonicity and the range step."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rostime.trim import NOMINAL_CODE, monotonic, nominal_step, read_record, worst_step_deviation  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_record((folder / "run.log").read_text())
    with open(folder / "d1_trim.csv", "w") as table:
        table.write("code," + ",".join(f"d1_{name}_ps" for name in record) + "\n")
        for code in range(len(next(iter(record.values())))):
            table.write(f"{code}," + ",".join(f"{d1[code]:.3f}" for d1 in record.values()) + "\n")

    for name, d1 in record.items():
        print(f"step_{name}_ps = {nominal_step(d1):.3f}")
        print(f"step_up_{name}_ps = {nominal_step(d1[NOMINAL_CODE:]):.3f}")
        print(f"step_down_{name}_ps = {nominal_step(d1[:NOMINAL_CODE + 1]):.3f}")
        print(f"worst_step_{name}_pct = {100 * worst_step_deviation(d1):.1f}")
        print(f"monotonic_{name} = {int(monotonic(d1))}")
        print(f"span_up_{name}_ps = {d1[-1] - d1[NOMINAL_CODE]:.2f}")
        print(f"span_down_{name}_ps = {d1[NOMINAL_CODE] - d1[0]:.2f}")
    if {"fine", "coarse"} <= set(record):
        print(f"step_ratio = {nominal_step(record['coarse']) / nominal_step(record['fine']):.4f}")
        print(f"d1_ratio = {record['coarse'][NOMINAL_CODE] / record['fine'][NOMINAL_CODE]:.4f}")


if __name__ == "__main__":
    main()
