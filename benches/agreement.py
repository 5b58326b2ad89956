"""Whole converter over 8 intervals spanning one range (SIGNOFF_COARSE), at 10 MS/s."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rostime import spice  # noqa: E402
from rostime.conversion import judge, read_conversions  # noqa: E402
from rostime.raw import RawError, read_plot  # noqa: E402

PERIOD = 100e-9
START_AT = 20e-9
# up to 218.5 LSB of the nominal step: the coarse gain is about 9% high at tt,
# and a saturated top code would fail the conversion after it
MID_CODES = [8.5, 38.5, 68.5, 98.5, 128.5, 158.5, 188.5, 218.5]
LSB = {0: 20e-12, 1: 80e-12}
DONE_LIMIT = {0: 20e-9, 1: 60e-9}
INCLUDES = ["spice/delay_lines.sp", "spice/swap_stage.sp", "spice/lsb_stage.sp",
            "spice/sa_tdc.sp", "build/spice/tdc_decoder.sp"]


def pulse_train(edges, width=5e-9, rise=50e-12):
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge:.6e} 0 {edge + rise:.6e} {{vdd}} "
                      f"{edge + width:.6e} {{vdd}} {edge + width + rise:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


def deck(coarse):
    starts = [index * PERIOD + START_AT for index in range(len(MID_CODES))]
    stops = [start + code * LSB[coarse] for start, code in zip(starts, MID_CODES)]
    lines = [f"* agreement: sa_tdc over {len(MID_CODES)} intervals, coarse = {coarse}"]
    lines += spice.preamble(ROOT, INCLUDES)
    lines += [
        "vip vdd_ip 0 {vdd}",
        "vdrv vdd_drv 0 {vdd}",
        "iref vdd_ip iref 10u",
        f"vrearm rearm_src 0 pulse({{vdd}} 0 10n 50p 50p {PERIOD - 10e-9:.6e} {PERIOD:.6e})",
        f"vcoarse coarse_src 0 {'{vdd}' if coarse else '0'}",
        f"vstart start_src 0 {pulse_train(starts)}",
        f"vstop stop_src 0 {pulse_train(stops)}",
        "xdstart0 start_n start_src vdd_drv 0 sg13g2_inv_1",
        "xdstart1 start start_n vdd_drv 0 sg13g2_inv_2",
        "xdstop0 stop_n stop_src vdd_drv 0 sg13g2_inv_1",
        "xdstop1 stop stop_n vdd_drv 0 sg13g2_inv_2",
        "xdrearm0 rearm_n rearm_src vdd_drv 0 sg13g2_inv_1",
        "xdrearm1 rearm rearm_n vdd_drv 0 sg13g2_inv_2",
        "xdcoarse0 coarse_n coarse_src vdd_drv 0 sg13g2_inv_1",
        "xdcoarse1 coarse coarse_n vdd_drv 0 sg13g2_inv_1",
        "* trim code 32 sets no offset on D1",
        "xdut start stop rearm coarse 0 0 0 0 0 vdd_drv iref code0 code1 code2 code3 code4 code5 code6 code7 done vdd_ip 0 sa_tdc",
    ]
    lines += [f"ccode{bit} code{bit} 0 3f" for bit in range(8)]
    lines += [
        "cdone done 0 5f",
        ".control",
        "save v(start) v(stop) v(rearm) v(done) " + " ".join(f"v(code{bit})" for bit in range(8)),
        f"tran 50p {len(MID_CODES) * PERIOD:.6e} 0 1n",
        "write agreement.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    coarse = int(float(os.environ["SIGNOFF_COARSE"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if coarse not in LSB:
        sys.exit(f"SIGNOFF_COARSE must be 0 or 1, not {coarse}")

    try:
        spice.prepare(folder)
        spice.run(folder, "agreement", deck(coarse))
    except spice.SimulationError as error:
        sys.exit(str(error))
    try:
        record = read_plot(folder / "agreement.raw")
    except (OSError, RawError) as error:
        sys.exit(f"no usable waveform: {error}")

    conversions = read_conversions(record, vdd, PERIOD, len(MID_CODES))
    errors = judge(conversions, DONE_LIMIT[coarse])
    for conversion in conversions:
        print(f"interval {MID_CODES[conversion.period]} LSB: code {conversion.code} "
              f"{'; '.join(conversion.faults) or 'ok'}")
        print(f"code_{conversion.period + 1} = {conversion.code}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
