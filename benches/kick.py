#!/usr/bin/env python3
# ==============================================================================
# kick.py -- figures of the kick bench
# ==============================================================================
import sys

from startup import sense_current
from table import MeasureError, column, first_crossing, interpolate, run, settled

STEP_START = 10e-6       # vgp leaves vdd here
HALF = 0.5               # the kick counts as released at half its first value


def leg_current_ua(table):
    return settled(column(table, "time"), column(table, "ileg")) * 1e6


def measure(table):
    time = column(table, "time")
    leg = column(table, "ileg")
    kick = [diode - feed for diode, feed in zip(column(table, "idiode"), leg)]
    first = interpolate(time, kick, STEP_START)
    if first <= 0:
        raise MeasureError("no kick flows while vgp is at vdd")

    # leg current where the kick first falls through half its first value,
    # found as the rising crossing of -kick
    try:
        release_time = first_crossing(time, [-value for value in kick], -HALF * first, STEP_START)
    except MeasureError:
        raise MeasureError("the kick never released")
    released = interpolate(time, leg, release_time)

    operating = settled(time, leg)
    sense = sense_current(table)
    return {
        "kick_ua": first * 1e6,
        "kick_end_ua": settled(time, kick) * 1e6,
        "i_sense_ua": settled(time, sense) * 1e6,
        "i_release_ua": released * 1e6,
        "release_ratio": released / operating,
    }


if __name__ == "__main__":
    sys.exit(run("kick", leg_current_ua, measure))
