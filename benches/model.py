"""Model bench: stage weights on transistors, each stage alone, each decision, both ranges."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rostime import spice  # noqa: E402
from rostime.stages import DECISIONS, GROUPS, STAGES, RangeWeights, fsr_ratio  # noqa: E402
from rostime.stats import worst  # noqa: E402

INCLUDES = ["spice/delay_lines.sp", "spice/swap_stage.sp", "spice/lsb_stage.sp", "benches/stages.inc"]
RANGES = ("fine", "coarse")
LEAD = 0.5e-9
REARM = 12e-9
START = 2e-9

# fixture, slow group, units on each line
FIXTURES = {1: ("fixture_d1", "vbn_160", 8), 2: ("fixture_4", "vbn_160", 4), 3: ("fixture_2", "vbn_160", 2),
            4: ("fixture_1", "vbn_160", 1), 5: ("fixture_1", "vbn_80", 1), 6: ("fixture_2", "vbn_20", 2),
            7: ("fixture_lsb", "vbn_20", 1)}

SUPPLY = """vip vdd_ip 0 {vdd}
vdrv vdd_drv 0 {vdd}
iref vdd_ip iref 10u
vcoarse coarse_src 0 {coarse_sel*vdd}
xdc0 coarse_n coarse_src vdd_drv 0 sg13g2_inv_1
xdc1 coarse coarse_n vdd_drv 0 sg13g2_inv_1
xbias iref coarse vbn_fast vbn_off vbn_160 vbn_80 vbn_20 vbk vdd_ip 0 bias_gen
xda0 a_n a_src vdd_drv 0 sg13g2_inv_1
xda1 a a_n vdd_drv 0 sg13g2_inv_2
xdb0 b_n b_src vdd_drv 0 sg13g2_inv_1
xdb1 b b_n vdd_drv 0 sg13g2_inv_2
xdr0 arm_n arm_src vdd_drv 0 sg13g2_inv_2
xdr1 rearm_b arm_n vdd_drv 0 sg13g2_inv_8
crw rearm_b 0 40f"""


def window(units, coarse):
    """Time for the slower line of a stage to pass its edge, with margin."""
    return (2e-9 + units * 0.4e-9) * (4 if coarse else 1)


def sources(units):
    """a leads by LEAD, re-arm, then b leads by LEAD; armed 2 ns before the second edge."""
    span = f"{{{window(units, 0):.4e} + {window(units, 1) - window(units, 0):.4e}*coarse_sel}}"
    rearm, later = f"{REARM:.4e}", f"{REARM + LEAD:.4e}"
    return [f".param t0={START:.4e} span={span}",
            f"va a_src 0 pwl(0 0 {{t0}} 0 {{t0+50p}} {{vdd}} {{t0+span}} {{vdd}} {{t0+span+50p}} 0"
            f" {{t0+span+{later}}} 0 {{t0+span+{later}+50p}} {{vdd}})",
            f"vb b_src 0 pwl(0 0 {{t0+{LEAD}}} 0 {{t0+{LEAD}+50p}} {{vdd}} {{t0+span}} {{vdd}} {{t0+span+50p}} 0"
            f" {{t0+span+{rearm}}} 0 {{t0+span+{rearm}+50p}} {{vdd}})",
            f"varm arm_src 0 pwl(0 0 {{t0-1n}} 0 {{t0-1n+50p}} {{vdd}} {{t0+span}} {{vdd}} {{t0+span+50p}} 0"
            f" {{t0+span+{rearm}-2n}} 0 {{t0+span+{rearm}-2n+50p}} {{vdd}})"]


def deck(title, units, body, saves, measures):
    lines = [f"* model: {title}"] + spice.preamble(ROOT, INCLUDES) + [".param coarse_sel=0", SUPPLY]
    lines += sources(units) + body + [".control", "save vdd_ip " + " ".join(saves)]
    for coarse, name in enumerate(RANGES):
        stop = START + 2 * window(units, coarse) + REARM + LEAD
        if coarse:
            lines += ["alterparam coarse_sel=1", "reset"]
        lines += [f"tran 20p {stop:.4e} 0 1n", "let half = v(vdd_ip)[0]/2"]
        lines += [line.replace("RANGE", name) for line in measures]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def timing(name, node, rise):
    return f"meas tran {name} when v({node})=$&half rise={rise}"


def stage_deck(k):
    fixture, group, units = FIXTURES[k]
    nodes = {"sa": "xf.ai", "sb": "xf.bi", "na": "xf.an", "nb": "xf.bn"}
    measures = [timing(f"{key}{rise}", node, rise) for rise in (1, 2) for key, node in nodes.items()]
    measures += ["let wa = ((na1 - sa1) - (nb1 - sb1))*1e12",
                 "let wb = ((na2 - sb2) - (nb2 - sa2))*1e12",
                 f'echo "figure w{k}_a_RANGE_ps = $&wa"',
                 f'echo "figure w{k}_b_RANGE_ps = $&wb"']
    trim = " iref rearm_b 0 0 0 0 0 vdd_drv" if k == 1 else " rearm_b"
    body = [f"xf a b vbn_fast {group} vbk{trim} vdd_ip 0 {fixture}"]
    return deck(f"stage {k} alone, both decisions, fine and coarse range", units, body, nodes.values(), measures)


def pair_deck():
    """Three units of a group in a row behind a fast unit, the middle one timed against a fast one."""
    body = ["xcf0 a cf0 vbn_fast vbk rearm_b vdd_ip 0 line1",
            "xcf1 cf0 cf1 vbn_fast vbk rearm_b vdd_ip 0 line1",
            "xcf2 cf1 cf2 vbn_fast vbk rearm_b vdd_ip 0 line1"]
    for group in GROUPS:
        body += [f"xc{group}a a c{group}a vbn_fast vbk rearm_b vdd_ip 0 line1",
                 f"xc{group}b c{group}a c{group}b vbn_{group} vbk rearm_b vdd_ip 0 line1",
                 f"xc{group}c c{group}b c{group}c vbn_{group} vbk rearm_b vdd_ip 0 line1",
                 f"xc{group}d c{group}c c{group}d vbn_{group} vbk rearm_b vdd_ip 0 line1"]
    nodes = ["cf0", "cf1"] + [f"c{group}{unit}" for group in GROUPS for unit in "bc"]
    measures = [timing(f"t{node}", node, 1) for node in nodes]
    measures += ["let unit_fast = (tcf1 - tcf0)*1e12",
                 'echo "figure unit_fast_RANGE_ps = $&unit_fast"']
    for group in GROUPS:
        measures += [f"let pair{group} = ((tc{group}c - tc{group}b) - (tcf1 - tcf0))*1e12",
                     f'echo "figure pair{group}_RANGE_ps = $&pair{group}"']
    return deck("one unit pair of each group inside a line", 3, body, nodes, measures)


def offset_deck():
    """D0 from the latch inputs, START leading."""
    nodes = {"d0a": "a", "d0b": "b", "d0na": "xd0.an", "d0nb": "xd0.bn"}
    measures = [timing(key, node, 1) for key, node in nodes.items()]
    measures += ["let w0 = ((d0na - d0a) - (d0nb - d0b))*1e12", 'echo "figure w0_RANGE_ps = $&w0"']
    body = ["xd0 a b vbn_fast vbn_off vbk rearm_b vdd_ip 0 fixture_d0"]
    return deck("D0 with its latches, fine and coarse range", 10, body, nodes.values(), measures)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spice.prepare(folder)
    figures = {}
    try:
        for k in range(1, STAGES + 1):
            figures.update(spice.run(folder, f"stage{k}", stage_deck(k)))
        figures.update(spice.run(folder, "pairs", pair_deck()))
        figures.update(spice.run(folder, "offset", offset_deck()))
    except spice.SimulationError as error:
        sys.exit(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    ranges = {name: RangeWeights.from_figures(figures, name) for name in RANGES}
    excesses, labels = [], []
    for name, weights in ranges.items():
        print(f"lsb_{name}_ps = {weights.lsb:.4f}")
        print(f"group_80_160_{name} = {weights.group_ratio('80', '160'):.4f}")
        print(f"group_20_80_{name} = {weights.group_ratio('20', '80'):.4f}")
        for k in range(1, STAGES + 1):
            for decision in DECISIONS:
                excess = weights.excess(k, decision)
                print(f"excess{k}_{decision}_{name}_ps = {excess:.3f}")
                print(f"binary_error{k}_{decision}_{name}_lsb = {weights.binary_error(k, decision):.4f}")
                excesses.append(excess)
                labels.append(f"stage {k}, decision {decision}, {name} range")

    largest = worst(excesses, labels, by="abs")
    print(f"largest excess over the pairs: {largest.value:.3f} ps, {largest.label}")
    print(f"excess_worst_ps = {abs(largest.value):.3f}")
    print(f"fsr_ratio = {fsr_ratio(ranges['coarse'], ranges['fine']):.4f}")


if __name__ == "__main__":
    main()
