#!/usr/bin/env python3
import csv
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_fit  # noqa: E402
from dasla_meas import DataError, read_wrdata  # noqa: E402
from dasla_meas.prbs import prbs  # noqa: E402
from dasla_meas.stimulus import RISE_FRACTION, pwl_points  # noqa: E402

UI = 400e-12
EDGE = 40e-12                        # 20% to 80%, as the chain's mid sees a 30 ps source edge
STEP = "200p"

# The brackets lie outside the rows on both sides, so a level that the search
# cannot bracket ends on an edge that fails its row.
ASSERT_BRACKET = (3.0e-3, 8.0e-3)    # differential peak-to-peak at the pins
DEASSERT_BRACKET = (4.0e-3, 11.0e-3)
SEARCH_STEPS = 5

# An assert test first drives 1.5 dB above the deassert level just found, or
# above the level under test, so that LOS starts low and the filter settles
# from a small step.
PRESET_RATIO = 10 ** (1.5 / 20)
PRESET = 50e-9
TEST = 100e-9                        # a deassert decision takes under 30 ns
TEST_ASSERT = 150e-9                 # an assert decision takes under 50 ns at 5 dB below the level
TIMING_SPAN_DB = 10.0
TIMING_STEPS = (100e-9, 250e-9, 400e-9)


# STIMULUS

def drive_points(bits, schedule, ui=UI, edge=EDGE):
    """Corners of a differential NRZ drive whose peak-to-peak amplitude follows schedule.

    schedule is a list of (time, amplitude) pairs, the first at time 0. Each change
    is a ramp as long as an edge, centred on its time, which must be the middle of a
    bit, where the pattern is flat.
    """
    ramp = edge / RISE_FRACTION
    times = [time for time, _ in schedule]
    if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("schedule times must start at 0 and rise")
    for time in times[1:]:
        phase = (time - ui) / ui % 1.0
        if abs(phase - 0.5) > 1e-6:
            raise ValueError(f"amplitude change at {time:g} s is not in the middle of a bit")

    unit = pwl_points(bits, ui, ui, edge)
    unit_t = np.array([time for time, _ in unit])
    unit_v = np.array([level for _, level in unit])

    def amplitude(time):
        value = schedule[0][1]
        for (change, new), (_, old) in zip(schedule[1:], schedule[:-1]):
            if time >= change + ramp / 2:
                value = new
            elif time > change - ramp / 2:
                value = old + (new - old) * (time - change + ramp / 2) / ramp
        return value

    corners = set(unit_t.tolist())
    for change in times[1:]:
        corners.update((change - ramp / 2, change + ramp / 2))
    return [(time, float(np.interp(time, unit_t, unit_v)) * amplitude(time)) for time in sorted(corners)]


def mid_bit(time, ui=UI):
    """The middle of the bit that holds time, with the first bit starting at one UI."""
    return ui + (math.floor((time - ui) / ui) + 0.5) * ui


# SEARCH

def bisect(above, low, high, steps):
    """Level between low and high from a fixed count of tests, halving the bracket in dB.

    above(amplitude) says whether the level lies at or below the amplitude. Returns
    the geometric middle of the last bracket, or an edge when every test fell on
    one side, and the amplitudes tested.
    """
    tried = []
    bottom, top = low, high
    for _ in range(steps):
        middle = math.sqrt(bottom * top)
        tried.append(middle)
        if above(middle):
            top = middle
        else:
            bottom = middle
    if top == high:
        return high, tried
    if bottom == low:
        return low, tried
    return math.sqrt(bottom * top), tried


def first_crossing(time, values, after, level, rising):
    """Time from after to the first crossing of level in the given direction."""
    mask = time >= after
    t, v = time[mask], values[mask]
    if len(t) < 2:
        raise DataError(f"no samples after {after:g} s")
    if rising:
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if len(index) == 0:
        return None
    k = index[0]
    crossing = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return crossing - after


# DECKS

def chain_deck(corner):
    """The chain at code 32 with the detector on mid: gain from the pins to mid at 1 MHz, mid's output resistance."""
    return f"""DASLA gain from the pins to mid and mid's output resistance, detector on mid
.include {corner.header}
.include {corner.netlist}

{model_fit.SOURCE}* A differential current of 10 mA a quarter period behind the drive gives mid's
* output resistance in the imaginary part of the same AC. At 1 MHz the response
* to the drive is real to 0.1%, and the current reaches the pins 1000 times less
* than the 0.3 dB that 1 A at 10 MHz moved the gain.
imidp 0 midp dc 0 ac 10m 90
imidn midn 0 dc 0 ac 10m 90

* CHAIN AND DETECTOR
* The detector's cal_short is held high, which fixes its LOS loop in one state:
* with it low the chain's operating point failed at ff_cold.
xbias VDD 0 IREF vbn dasla_bias
xref VDD 0 vsw tap_hi tap_lo vpg dasla_ref
xinput VDD 0 INP INN CAL_SHORT vbn x1p x1n dasla_input
xdac VDD 0 vbn tap_hi tap_lo CAL_SHORT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 x1p x1n dasla_dac
xcore VDD 0 vbn x1p x1n x3p x3n midp midn dasla_core
xswing VDD 0 vbn vsw vtail vcas rp dasla_swing
xdriver VDD 0 vtail vcas vsw x3p x3n OUTP OUTN rp dasla_driver
xlatch VDD 0 LATCH_CLK OUTP OUTN COMP dasla_latch
xlos VDD 0 vbn VDD midp midn LOS vpg dasla_los
cop OUTP 0 50f
con OUTN 0 50f
.nodeset v(xlatch.q)=0 v(xlatch.qb)={{vdd}}

* TRIM AT CODE 32, INPUT CONNECTED
vcode5 CODE5 0 {{vdd}}
vcode4 CODE4 0 0
vcode3 CODE3 0 0
vcode2 CODE2 0 0
vcode1 CODE1 0 0
vcode0 CODE0 0 0
vshort CAL_SHORT 0 0
vlatch LATCH_CLK 0 0

.control
{model_fit.CONTROL_START}op
let mid_cm = (v(midp) + v(midn)) / 2
echo "mid_cm = $&mid_cm"
ac lin 1 1e6 1e6
let gain = real(v(midp) - v(midn)) / real(v(INP) - v(INN))
let source = imag(v(midp) - v(midn)) / 20e-3
echo "gain = $&gain"
echo "source = $&source"
.endc
.end
"""


def block_deck(corner, title, points, stop, mid_cm, source, record=False):
    # Only the recorded run reads the idle current: a separate operating point
    # costs as much as a short transient.
    """dasla_los with the bias and the reference, driven at mid's level through mid's own resistance."""
    def side(name, node, sign):
        pairs = [f"{time:.12g} {mid_cm + sign * level / 2:.7f}" for time, level in points]
        rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
        return f"{name} {node} 0 pwl(\n+ " + "\n+ ".join(rows) + " )\n"
    record_lines = "wrdata los.dat v(LOS)\n" if record else ""
    idle = 'op\nlet current = -i(vddlos)\necho "idle_current = $&current"\n' if record else ""
    return f"""{title}
.include {corner.header}
.include {corner.netlist}

* SUPPLY AND REFERENCE
vdd VDD 0 {{vdd}}
vddlos VDDLOS 0 {{vdd}}
iref VDD IREF 100u
xbias VDD 0 IREF vbn dasla_bias
xref VDD 0 vsw tap_hi tap_lo vpg dasla_ref

* MID AS A SOURCE
{side("vsp", "sp", 1)}{side("vsn", "sn", -1)}rsp sp midp {source:.4g}
rsn sn midn {source:.4g}

* DETECTOR
vshort CAL_SHORT 0 0
xlos VDDLOS 0 vbn CAL_SHORT midp midn LOS vpg dasla_los

* Trapezoidal integration with steps of 200 ps left a false DC current of about
* 10 nA in the coupling capacitors, 2 mV on the rectifier's gates after 2 us.
.option method=gear

.control
{model_fit.CONTROL_START}save LOS vddlos#branch
{idle}tran {STEP} {stop:.6g}
meas tran los_level find v(LOS) at={stop:.6g}
echo "los_end = $&los_level"
{record_lines}.endc
.end
"""


# RUNS

def write_steps(path, steps, level, deassert):
    """Each bisection test, LOS at its end, and the two levels found, for the datasheet's transfer plot."""
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["test", "pins_mvpp", "los"])
        writer.writerows((test, f"{pins * 1e3:.4g}", int(lost)) for test, pins, lost in steps)
        writer.writerow(["assert_level", f"{level * 1e3:.4g}", ""])
        writer.writerow(["deassert_level", f"{deassert * 1e3:.4g}", ""])


def main():
    corner = model_fit.corner_from_environment()
    bits = prbs(7, int(1.2e-6 / UI))

    figures, _ = model_fit.run_deck(corner.folder, "chain", chain_deck(corner))
    mid_cm, gain, source = model_fit.needed(figures, ["mid_cm", "gain", "source"], "chain")
    if not (gain > 1 and source > 0):
        raise DataError(f"chain: gain {gain:g} and source {source:g} ohm are not a gain stage's")

    count = {"runs": 0}

    def block(name, schedule, stop, record=False):
        count["runs"] += 1
        points = [point for point in drive_points(bits, schedule) if point[0] <= stop + 4 * UI]
        deck = block_deck(corner, f"DASLA loss-of-signal detector, {name}", points, stop, mid_cm, source, record)
        found, _ = model_fit.run_deck(corner.folder / name, name, deck)
        los_end, = model_fit.needed(found, ["los_end"], name)
        power = model_fit.needed(found, ["idle_current"], name)[0] * corner.vdd * 1e3 if record else None
        return los_end > corner.vdd / 2, power

    start = mid_bit(2 * UI)

    steps = []

    def deasserts(pins):
        """LOS falls when the signal rises from nothing to pins."""
        lost, _ = block(f"deassert_{count['runs']}", [(0, 0.0), (start, pins * gain)], TEST)
        steps.append(("rising", pins, lost))
        return not lost

    def stays_deasserted(pins):
        """LOS stays low when the signal falls to pins from above the deassert level."""
        change = mid_bit(PRESET)
        preset = PRESET_RATIO * max(pins, deassert)
        schedule = [(0, 0.0), (start, preset * gain), (change, pins * gain)]
        lost, _ = block(f"assert_{count['runs']}", schedule, change + TEST_ASSERT)
        steps.append(("falling", pins, lost))
        return not lost

    deassert, _ = bisect(deasserts, *DEASSERT_BRACKET, SEARCH_STEPS)
    level, _ = bisect(stays_deasserted, *ASSERT_BRACKET, SEARCH_STEPS)
    write_steps(corner.folder / "steps.csv", steps, level, deassert)

    # A level on an edge of its bracket lies beyond it, so the hysteresis between the two
    # is unknown; it is left out of the report with its reason on stderr, which the rows
    # that read it count as a run without a value. The levels are still reported.
    edges = [f"{name} level on the bracket edge {value * 1e3:g} mVpp"
             for name, value, bracket in (("assert", level, ASSERT_BRACKET), ("deassert", deassert, DEASSERT_BRACKET))
             if value in bracket]
    figures = {
        "gain_to_mid_db": 20 * math.log10(gain),
        "mid_source_ohm": source,
        "assert_mvpp": level * 1e3,
        "deassert_mvpp": deassert * 1e3,
    }
    if not edges:
        figures["hysteresis_db"] = 20 * math.log10(deassert / level)
    figures["assert_mid_mvpp"] = level * gain * 1e3
    missing = ["hysteresis: " + ", ".join(edges)] if edges else []

    # Assert and deassert times after 10 dB steps placed equidistant in dB about the levels,
    # and the detector's idle power, at the corners only: no row reads them on a mismatch
    # draw, where leaving the run out saves about a third of the cost.
    if not mismatch_draw(corner):
        centre = math.sqrt(level * deassert) * gain
        high, low = centre * 10 ** (TIMING_SPAN_DB / 40), centre / 10 ** (TIMING_SPAN_DB / 40)
        up, down, stop = (mid_bit(time) for time in TIMING_STEPS)
        _, power = block("timing", [(0, 0.0), (start, low), (up, high), (down, low)], stop, record=True)
        time, (los,) = read_wrdata(corner.folder / "timing" / "los.dat", 1)
        half = corner.vdd / 2
        deassert_time = first_crossing(time, los, up, half, rising=False)
        assert_time = first_crossing(time, los, down, half, rising=True)
        # A timing test that LOS does not follow gives no time, which is left out as above.
        if los[np.searchsorted(time, up) - 1] < half:
            missing.append("timing: LOS was low before the step up, at the lower level")
        elif deassert_time is None or assert_time is None:
            missing.append("timing: LOS did not follow both 10 dB steps within the run")
        else:
            figures["assert_time_us"] = assert_time * 1e6
            figures["deassert_time_us"] = deassert_time * 1e6
        figures["power_mw"] = power

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update({"block_runs": count["runs"], "cpu_s": usage.ru_utime + usage.ru_stime})
    model_fit.report(figures)
    for reason in missing:
        print(f"los: {reason}; not reported", file=sys.stderr)


def mismatch_draw(corner):
    """Whether the run is a mismatch draw, from the kit's switch in the run's header."""
    return re.search(r"^\.param MC_MM_SWITCH=1\b", corner.header.read_text(), re.M) is not None


if __name__ == "__main__":
    model_fit.run_bench("los", main)
