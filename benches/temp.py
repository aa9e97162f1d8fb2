#!/usr/bin/env python3
# ==============================================================================
# temp.py -- figures of the temperature sweep
# ==============================================================================
import sys

from table import MeasureError, box_drift_ppm, column, core_over_sweep, interpolate, run


def measure(table):
    temps = column(table, "temp-sweep")
    if min(temps) > -40 or max(temps) < 85:
        raise MeasureError("the sweep does not reach -40 and 85 C")
    figures = {}
    vref = column(table, "vref")
    figures["tc_ppm"] = box_drift_ppm(vref, max(temps) - min(temps))
    figures["bow_uv_c2"] = quadratic_coefficient(temps, vref) * 1e6
    figures["vr1_mv"] = interpolate(temps, column(table, "vr1"), 27.0) * 1e3
    figures["vref_27"] = interpolate(temps, vref, 27.0)
    return figures


def quadratic_coefficient(xs, ys):
    """c2 of the least-squares fit y = c0 + c1 x + c2 x^2."""
    if len(set(xs)) < 3:
        raise MeasureError("a quadratic fit needs at least three distinct points")
    centre = sum(xs) / len(xs)
    offsets = [x - centre for x in xs]
    sums = [sum(offset ** power for offset in offsets) for power in range(5)]
    moments = [sum(y * offset ** power for y, offset in zip(ys, offsets)) for power in range(3)]
    matrix = [[sums[row + col] for col in range(3)] for row in range(3)]

    # Cramer's rule on the 3 x 3 normal equations
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    whole = determinant(matrix)
    if whole == 0:
        raise MeasureError("the quadratic fit is singular")
    replaced = [row[:2] + [moment] for row, moment in zip(matrix, moments)]
    return determinant(replaced) / whole


if __name__ == "__main__":
    sys.exit(run("temp", core_over_sweep, measure))
