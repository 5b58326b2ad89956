"""Figures of the sequence bench: failed conversions, conversion time and power."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rostime.conversion import judge, read_conversions, supply_power  # noqa: E402
from rostime.raw import read_plot  # noqa: E402

PERIOD = 100e-9
PERIODS = 10
CONVERSIONS = 8
DONE_LIMIT = 20e-9
FULL_SCALE_CODE = 254
FULL_SCALE_SPAN = 45e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = read_plot(folder / "sequence.raw")

    conversions = read_conversions(record, vdd, PERIOD, PERIODS)
    errors = judge(conversions, DONE_LIMIT)
    for conversion in conversions:
        print(f"period {conversion.period}: code {conversion.code} {'; '.join(conversion.faults) or 'ok'}")
        if conversion.paired:
            print(f"code_{conversion.period + 1} = {conversion.code}")
    print(f"errors = {errors}")

    # STOP to DONE is timed at this corner's own full scale, never beyond it
    full_scale = read_conversions(read_plot(folder / "fullscale.raw"), vdd, FULL_SCALE_SPAN, 1)[0]
    print(f"full_scale_code = {full_scale.code}")
    if full_scale.done is None:
        print("tconv_ns not measured: the full-scale conversion raised no DONE")
    elif full_scale.code > FULL_SCALE_CODE:
        print(f"tconv_ns not measured: the full-scale interval saturated at code {full_scale.code}")
    else:
        print(f"tconv_ns = {full_scale.latency * 1e9:.4f}")

    # vip also feeds the 10 uA reference, so iref is counted
    power = supply_power(record, "vip", vdd, 0.0, CONVERSIONS * PERIOD)
    print(f"power_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    main()
