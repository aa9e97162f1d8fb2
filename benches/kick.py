#!/usr/bin/env python3
# ==============================================================================
# kick.py -- figures of the kick bench
# ==============================================================================
import sys

from startup import gate_margin, sense_current
from table import MeasureError, column, first_crossing, interpolate, run, settled

STEP_START = 10e-6       # vgp leaves vdd here
LEVEL_START = 150e-6     # vref leaves its operating level here


def leg_current_ua(table):
    return settled(column(table, "time"), column(table, "ileg")) * 1e6


def level_crossings(time, vref, supply, gate):
    """vref where the kick re-arms on the falling ramp and where it releases again."""
    margin = gate_margin(supply, gate)
    try:
        rearm = first_crossing(time, [-value for value in margin], 0.0, LEVEL_START)
    except MeasureError:
        raise MeasureError("the kick never re-armed as vref fell")
    try:
        release = first_crossing(time, margin, 0.0, rearm)
    except MeasureError:
        raise MeasureError("the kick never released as vref rose")
    return interpolate(time, vref, rearm), interpolate(time, vref, release)


def measure(table):
    time = column(table, "time")
    supply = column(table, "vdd")
    leg = column(table, "ileg")
    kick = [diode - feed for diode, feed in zip(column(table, "idiode"), leg)]
    first = interpolate(time, kick, STEP_START)
    if first <= 0:
        raise MeasureError("no kick flows while vgp is at vdd")

    # leg current where idle falls through half of vdd, found as the rising
    # crossing of its distance below vdd
    busy = [0.5 * top - node for top, node in zip(supply, column(table, "idle"))]
    try:
        takeover = first_crossing(time, busy, 0.0, STEP_START)
    except MeasureError:
        raise MeasureError("the sense leg never took over from its load")
    if takeover >= LEVEL_START:
        raise MeasureError("the sense leg took over only after vref left its operating level")

    disarm, arm = level_crossings(time, column(table, "vref"), supply, column(table, "sn"))
    return {
        "kick_ua": first * 1e6,
        "kick_end_ua": settled(time, kick) * 1e6,
        "i_sense_ua": settled(time, sense_current(table)) * 1e6,
        "sense_ratio": interpolate(time, leg, takeover) / settled(time, leg),
        "arm_v": arm,
        "disarm_v": disarm,
        "hysteresis_mv": (arm - disarm) * 1e3,
    }


if __name__ == "__main__":
    sys.exit(run("kick", leg_current_ua, measure))
