# ==============================================================================
# test_measure.py -- known-answer tests of the bench figures
# ==============================================================================
import cmath
import math
import os
import subprocess
import sys
import tempfile

import loop
import noise
import startup
import table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def close(value, expected, tolerance):
    assert abs(value - expected) <= tolerance, f"{value} is not {expected} within {tolerance}"


def raises(function, *args):
    try:
        function(*args)
    except table.MeasureError:
        return
    raise AssertionError(f"{function.__name__} accepted bad input")


def write_table(columns, rows):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    handle.write(" ".join(columns) + "\n")
    for row in rows:
        handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    handle.close()
    return handle.name


def table_of(columns, rows):
    return table.read_table(write_table(columns, rows))


def run_main(bench, path, environment=None):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", bench + ".py"), path],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def test_average_of_a_ramp_on_uneven_steps():
    times = [0.0, 1.0, 1.5, 4.0, 10.0]
    values = [2.0 * t for t in times]
    close(table.average(times, values, 1.0, 4.0), 5.0, 1e-12)
    close(table.average(times, values, 0.5, 2.0), 2.5, 1e-12)


def test_average_window_outside_the_run_fails():
    raises(table.average, [0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    raises(table.average, [0.0, 1.0], [1.0, 1.0], 0.8, 0.2)


def test_settling_of_a_rising_exponential():
    tau = 2e-6
    times = [k * 1e-8 for k in range(5001)]
    values = [0.5 * (1 - math.exp(-t / tau)) for t in times]
    expected = tau * math.log(100)
    close(table.settling_time(times, values, 0.0, 0.5), expected, 2e-8)


def test_settling_of_a_falling_exponential_and_a_late_start():
    tau = 3e-6
    times = [k * 1e-8 for k in range(5001)]
    values = [0.5 * (1 + math.exp(-t / tau)) for t in times]
    expected = tau * math.log(100)
    close(table.settling_time(times, values, 0.0, 0.5), expected, 2e-8)
    close(table.settling_time(times, values, 5e-6, 0.5), expected - 5e-6, 2e-8)


def test_settling_is_never_negative():
    times = [0.0, 1e-6, 2e-6]
    close(table.settling_time(times, [0.5, 0.5, 0.5], 1e-6, 0.5), 0.0, 0.0)


def test_settling_takes_the_last_exit():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 1.0, 1.2, 1.0, 1.0]
    close(table.settling_time(times, values, 0.0, 1.0), 4.0, 1e-12)


def test_first_crossing_of_a_ramp():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.1, 0.3, 0.3]
    close(table.first_crossing(times, values, 0.2), 1.5, 1e-12)
    raises(table.first_crossing, times, values, 0.4)


def test_box_drift_in_both_orders():
    rising = [0.99, 1.0, 1.01]
    close(table.box_drift_ppm(rising, 125.0), 0.02 / 125.0 * 1e6, 1e-9)
    close(table.box_drift_ppm(list(reversed(rising)), 125.0), 0.02 / 125.0 * 1e6, 1e-9)
    close(table.box_drift_ppm([1.0, 1.01, 0.99], 125.0), 0.02 / 125.0 * 1e6, 1e-9)


# ------------------------------------------------------------------------------
# Small-signal helpers
# ------------------------------------------------------------------------------
def two_pole(frequency):
    return 100.0 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e5))


def probe_data(gain, output_impedance, input_impedance):
    """Tian probe data of a loop: gain -A from b to a source behind Zo, Zi on b."""
    vb = -1.0 / (gain + 1.0 + output_impedance / input_impedance)
    va = 1.0 + vb
    node = 1.0 / (1.0 / input_impedance + (gain + 1.0) / output_impedance)
    probe_current = -(gain + 1.0) * node / output_impedance
    return va, vb, probe_current


def test_tian_reduction_recovers_a_loaded_loop():
    for frequency in (10.0, 1e3, 1e5):
        gain = two_pole(frequency)
        impedance_out, impedance_in = 5e3, 20e3 / (1 + 1j * frequency / 1e4)
        expected = gain * impedance_in / (impedance_in + impedance_out)
        found = loop.tian_loop_gain(*probe_data(gain, impedance_out, impedance_in))
        assert abs(found - expected) <= 1e-9 * abs(expected), (found, expected)


def test_phase_margin_of_a_two_pole_loop():
    frequencies = [10 ** (1 + k / 20) for k in range(121)]
    gains = [two_pole(f) for f in frequencies]
    margin, crossover = loop.phase_margin(frequencies, gains)
    close(margin, 52.558, 0.3)
    close(crossover, 78.61e3, 0.01 * 78.61e3)


def test_phase_margin_refuses_positive_feedback():
    frequencies = [10 ** (1 + k / 20) for k in range(121)]
    gains = [-two_pole(f) for f in frequencies]
    raises(loop.phase_margin, frequencies, gains)


def test_unity_crossing_of_an_integrator():
    frequencies = [10 ** (k / 10) for k in range(81)]
    gains = [1e5 / (1j * f) for f in frequencies]
    close(table.unity_crossing(frequencies, gains), 1e5, 1e3)


def test_loop_bench_on_a_known_ngspice_loop():
    folder = tempfile.mkdtemp()
    deck = os.path.join(ROOT, "tests", "cases", "tian_loop.spice")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    code, figures = run_main("loop", os.path.join(folder, "tian_loop.dat"))
    assert code == 0
    close(figures["pm_deg"], 52.558, 0.3)
    close(figures["fc_khz"], 78.61, 0.8)
    close(figures["t_dc_db"], 40.0, 0.05)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------
def edge(t, at):
    """0 before at and 1 after it, through a 0.4 us ramp centred on at."""
    return min(1.0, max(0.0, (t - at) / 0.4e-6 + 0.5))


def startup_rows(final=0.53, vr1=0.078, tau=2e-6, kick_release=5e-6, glitch=None):
    """The core current rises linearly from 3 us to 7 us, so it is half its final value at 5 us.

    glitch is a (re-arm, release) pair of times after the first release.
    """
    rows = []
    for k in range(1501):
        t = k * 1e-7
        supply = min(1.2, max(0.0, (t - 1e-6) / 10e-6 * 1.2))
        ramp_done = max(0.0, t - 11e-6)
        vref = final * (1 - math.exp(-ramp_done / tau)) if t > 11e-6 else 0.0
        core = vr1 * min(1.0, max(0.0, (t - 3e-6) / 4e-6))
        na = 0.25 * (1 - math.exp(-max(0.0, t - 3e-6) / 1e-6)) if t > 3e-6 else 0.0
        vcp = supply - 0.6 if t > 3e-6 else supply
        sense = supply if t > 3.5e-6 else 0.0
        bottom = sense - 0.1e-6 * startup.R_SENSE * min(1.0, t / 10e-6)
        released = edge(t, kick_release)
        if glitch:
            released += edge(t, glitch[1]) - edge(t, glitch[0])
        gate = supply * released
        rows.append((t, vref, supply, 6e-6, core, na, vcp, sense, bottom, gate))
    return ["time", "vref", "vdd", "idd", "vr1", "na", "vcp", "sense", "sl", "sn"], rows


def test_startup_figures_of_a_known_power_up():
    columns, rows = startup_rows()
    code, figures = run_main("startup", write_table(columns, rows))
    assert code == 0
    close(figures["vref"], 0.53, 1e-6)
    close(figures["idd_ua"], 6.0, 1e-6)
    close(figures["i_core_ua"], 0.078 / table.R1_NOMINAL * 1e6, 1e-6)
    close(figures["settle_us"], 2.0 * math.log(100), 0.11)
    close(figures["t_na90_us"], 3.0 + math.log(10), 0.11)
    close(figures["vcp_drop"], 0.6, 1e-6)
    close(figures["i_sense_ua"], 0.1, 1e-6)
    close(figures["i_release_ua"], 0.05, 1e-3)
    close(figures["release_share"], 0.5, 1e-3)
    close(figures["vref_release"], 0.0, 1e-9)


def test_startup_release_share_follows_the_release():
    columns, rows = startup_rows(kick_release=6e-6)
    code, figures = run_main("startup", write_table(columns, rows))
    assert code == 0
    close(figures["release_share"], 0.75, 1e-3)
    close(figures["i_release_ua"], 0.06, 1e-3)


def test_startup_output_at_a_late_release():
    columns, rows = startup_rows(kick_release=13e-6)
    code, figures = run_main("startup", write_table(columns, rows))
    assert code == 0
    close(figures["vref_release"], 0.53 * (1 - math.exp(-1.0)), 1e-3)
    close(figures["release_share"], 1.0, 1e-6)


def test_startup_release_is_the_last_rise_of_the_kick_gate():
    for glitch in ((4e-6, 6e-6), (8e-6, 9e-6)):
        columns, rows = startup_rows(kick_release=3e-6, glitch=glitch)
        code, figures = run_main("startup", write_table(columns, rows))
        assert code == 0
        close(figures["release_share"], min(1.0, (glitch[1] - 3e-6) / 4e-6), 1e-3)


def test_startup_voids_every_figure_on_a_dead_core():
    columns, rows = startup_rows(vr1=0.005)
    code, figures = run_main("startup", write_table(columns, rows))
    assert code == 0
    assert set(figures) == {"i_core_ua"}


def test_startup_voids_settling_at_a_wrong_level():
    columns, rows = startup_rows(final=0.30)
    code, figures = run_main("startup", write_table(columns, rows))
    assert code == 0
    assert "settle_us" not in figures and "vref" in figures


def test_startup_kick_that_never_releases_fails():
    for columns, rows in (startup_rows(kick_release=1.0), startup_rows(glitch=(14e-6, 1.0))):
        code, figures = run_main("startup", write_table(columns, rows))
        assert code != 0 and not figures


def test_startup_without_the_kick_gate_fails():
    columns, rows = startup_rows()
    code, figures = run_main("startup", write_table(columns[:-1], [row[:-1] for row in rows]))
    assert code != 0 and not figures


def test_temp_figures_in_both_sweep_orders():
    temps = [-40.0 + 5.0 * k for k in range(26)]
    vref = [0.53 + 1e-6 * (t - 27.0) ** 2 for t in temps]
    expected = (max(vref) - min(vref)) / (sum(vref) / len(vref) * 125.0) * 1e6
    rows = [(t, v, 0.078 * (t + 273.15) / 300.15) for t, v in zip(temps, vref)]
    for ordered in (rows, list(reversed(rows))):
        code, figures = run_main("temp", write_table(["temp-sweep", "vref", "vr1"], ordered))
        assert code == 0
        close(figures["tc_ppm"], expected, 1e-3)
        close(figures["bow_uv_c2"], 1.0, 1e-6)
        close(figures["vr1_mv"], 78.0, 0.01)
        close(figures["i_core_ua"], 0.078 * 233.15 / 300.15 / table.R1_NOMINAL * 1e6, 1e-4)


def test_temp_bow_of_a_tilted_cap_in_both_sweep_orders():
    temps = [-40.0 + 5.0 * k for k in range(26)]
    rows = [(t, 0.53 + 2e-5 * (t - 27.0) - 0.9e-6 * (t - 27.0) ** 2, 0.078) for t in temps]
    for ordered in (rows, list(reversed(rows))):
        code, figures = run_main("temp", write_table(["temp-sweep", "vref", "vr1"], ordered))
        assert code == 0
        close(figures["bow_uv_c2"], -0.9, 1e-6)


def test_temp_bow_from_the_ends_alone_fails():
    rows = [(t, 0.53, 0.078) for t in (-40.0, 85.0)]
    code, figures = run_main("temp", write_table(["temp-sweep", "vref", "vr1"], rows))
    assert code != 0 and not figures


def test_temp_sweep_short_of_the_range_fails():
    rows = [(t, 0.53, 0.078) for t in (0.0, 27.0, 85.0)]
    code, _ = run_main("temp", write_table(["temp-sweep", "vref", "vr1"], rows))
    assert code != 0


def test_line_regulation_of_a_known_slope():
    supplies = [0.9 + 0.01 * k for k in range(43)]
    rows = [(s, s, 0.53 + 0.002 * (s - 0.9), 0.078) for s in supplies]
    code, figures = run_main("line", write_table(["v-sweep", "vsupply", "vref", "vr1"], rows))
    assert code == 0
    mean = 0.53 + 0.002 * 0.21
    close(figures["reg_pct_per_v"], 0.002 / mean * 100.0, 1e-4)


def test_psrr_at_one_kilohertz():
    frequencies = [10 ** (1 + k / 20) for k in range(101)]
    response = [0.001 * (1 + 1j * f / 1e4) for f in frequencies]
    rows = [(f, r.real, r.imag, 0.078) for f, r in zip(frequencies, response)]
    code, figures = run_main("psrr", write_table(["frequency", "vref_re", "vref_im", "vr1"], rows))
    assert code == 0
    close(figures["psrr_db"], -20 * math.log10(abs(0.001 * (1 + 0.1j))), 0.01)


def test_ota_gain_and_unity_frequency():
    frequencies = [10 ** (k / 20) for k in range(161)]
    gains = [1000.0 / (1 + 1j * f / 500.0) for f in frequencies]
    rows = [(f, 0.078, g.real, g.imag) for f, g in zip(frequencies, gains)]
    code, figures = run_main("ota", write_table(["frequency", "vr1", "gain_re", "gain_im"], rows))
    assert code == 0
    close(figures["a_1khz"], abs(1000.0 / (1 + 2j)), 0.5)
    close(figures["ugf_khz"], 500.0, 5.0)


def ota_gain_rows(dc_gain=1000.0, pole_hz=500.0, loop_current=1e-6, ota_current=2.7e-6):
    frequencies = [10 ** (k / 20) for k in range(161)]
    gains = [dc_gain / (1 + 1j * f / pole_hz) for f in frequencies]
    rows = [(f, loop_current, ota_current, 0.78, g.real, g.imag) for f, g in zip(frequencies, gains)]
    return ["frequency", "iloop", "iota", "vout", "gain_re", "gain_im"], rows


def test_stand_alone_ota_gain_and_operating_point():
    code, figures = run_main("ota_gain", write_table(*ota_gain_rows()))
    assert code == 0
    close(figures["a_1khz"], abs(1000.0 / (1 + 2j)), 0.5)
    close(figures["ugf_khz"], 500.0, 5.0)
    close(figures["i_core_ua"], 1.0, 1e-9)
    close(figures["i_ota_ua"], 2.7, 1e-9)
    close(figures["vout"], 0.78, 1e-9)


def test_stand_alone_ota_gain_follows_the_pole():
    for pole, expected in ((250.0, abs(1000.0 / (1 + 4j))), (2000.0, abs(1000.0 / (1 + 0.5j)))):
        code, figures = run_main("ota_gain", write_table(*ota_gain_rows(pole_hz=pole)))
        assert code == 0
        close(figures["a_1khz"], expected, 0.5)
        close(figures["ugf_khz"], pole, pole / 100)


def test_stand_alone_ota_voids_its_gain_when_off():
    code, figures = run_main("ota_gain", write_table(*ota_gain_rows(ota_current=0.1e-6)))
    assert code == 0
    assert set(figures) == {"i_core_ua", "i_ota_ua", "vout"}
    code, figures = run_main("ota_gain", write_table(*ota_gain_rows(loop_current=0.05e-6)))
    assert code == 0
    assert set(figures) == {"i_core_ua"}


def test_stand_alone_ota_with_a_missing_column_fails():
    columns, rows = ota_gain_rows()
    code, figures = run_main("ota_gain", write_table(columns[:2] + columns[3:], [row[:2] + row[3:] for row in rows]))
    assert code != 0 and not figures
    code, figures = run_main("ota_gain", "/nonexistent/ota_gain.dat")
    assert code != 0 and not figures


def test_droop_dip_in_both_orders():
    for dip_first in (True, False):
        rows = []
        for k in range(2501):
            t = k * 1e-7
            vref = 0.53
            if dip_first and 155e-6 <= t <= 156e-6:
                vref = 0.52
            if not dip_first and 200e-6 <= t <= 201e-6:
                vref = 0.525
            rows.append((t, vref, 0.078))
        code, figures = run_main("droop", write_table(["time", "vref", "vr1"], rows))
        assert code == 0
        close(figures["dip_pct"], (0.01 if dip_first else 0.005) / 0.53 * 100, 1e-4)


def enable_rows(restarts=True, floor=0.005, tau=20e-6):
    """en falls at 100 us and vref decays towards floor with tau, en rises at 1.2 ms."""
    rows = []
    for k in range(14001):
        t = k * 1e-7
        off = 101e-6 <= t < 1.2e-3
        idd = 2e-9 if 105e-6 <= t <= 1.15e-3 else 6e-6
        if 1.0e-3 <= t <= 1.1e-3:
            idd = 1e-9
        vref = 0.53
        if 100e-6 <= t < 1.2e-3:
            vref = floor + (0.53 - floor) * math.exp(-(t - 100e-6) / tau)
        if t >= 1.2e-3:
            vref = floor + (0.53 - floor) * (1 - math.exp(-(t - 1.2e-3) / 2e-6))
        core = 0.078 if not off and (restarts or t < 1.2e-3) else 0.0
        rows.append((t, vref, idd, core))
    return ["time", "vref", "idd", "vr1"], rows


def test_enable_figures_of_a_known_record():
    code, figures = run_main("enable", write_table(*enable_rows()))
    assert code == 0
    close(figures["idd_off1_ua"], 0.002, 1e-6)
    close(figures["idd_off2_ua"], 0.001, 1e-6)
    close(figures["vref_off_mv"], 5.0, 1e-6)
    close(figures["settle_on_us"], 2.0 * math.log(0.525 / 0.0053), 0.11)
    close(figures["off_us"], 20.0 * math.log(0.525 / 0.005), 0.1)


def test_enable_off_time_follows_the_decay():
    code, figures = run_main("enable", write_table(*enable_rows(tau=100e-6)))
    assert code == 0
    close(figures["off_us"], 100.0 * math.log(0.525 / 0.005), 0.1)


def test_enable_output_that_never_falls_below_10_mv_fails():
    code, figures = run_main("enable", write_table(*enable_rows(floor=0.07)))
    assert code != 0 and not figures


def kick_rows(first=0.8e-6, takeover=0.16e-6, disarm=0.2, arm=0.3, flows=True, rearms=True, releases=True,
              late_glitch=False):
    """vgp steps from 10 us to 110 us, so the leg current rises from 0 to 1 uA; vref holds 0.53 V to
    150 us, falls to 0 V at 250 us and rises to 0.6 V at 350 us."""
    supply = 1.2
    take_time = 10e-6 + takeover / 1e-6 * 100e-6
    release_time = take_time + 2e-6
    rearm_time = 150e-6 + 100e-6 * (1 - disarm / 0.53) if rearms else 1.0
    arm_time = 250e-6 + 100e-6 * arm / 0.6 if releases else 1.0
    rows = []
    for k in range(4001):
        t = k * 1e-7
        leg = min(1.0, max(0.0, (t - 10e-6) / 100e-6)) * 1e-6
        if t < 150e-6:
            vref = 0.53
        elif t < 250e-6:
            vref = 0.53 * (250e-6 - t) / 100e-6
        else:
            vref = min(0.6, 0.6 * (t - 250e-6) / 100e-6)
        released = edge(t, release_time) - edge(t, rearm_time) + edge(t, arm_time)
        if late_glitch:
            released -= edge(t, 380e-6) - edge(t, 385e-6)
        kick = first * (1 - released) if flows else 0.0
        sense = supply * edge(t, take_time)
        rows.append((t, leg, leg + kick, sense, sense - 0.07e-6 * startup.R_SENSE, supply - sense,
                     supply * released, vref, supply))
    return ["time", "ileg", "idiode", "sense", "sl", "idle", "sn", "vref", "vdd"], rows


def test_kick_figures_of_a_known_record():
    for late_glitch in (False, True):
        code, figures = run_main("kick", write_table(*kick_rows(late_glitch=late_glitch)))
        assert code == 0
        close(figures["i_core_ua"], 1.0, 1e-6)
        close(figures["kick_ua"], 0.8, 1e-6)
        close(figures["kick_end_ua"], 0.0, 1e-6)
        close(figures["i_sense_ua"], 0.07, 1e-6)
        close(figures["sense_ratio"], 0.16, 1e-3)
        close(figures["arm_v"], 0.3, 1e-3)
        close(figures["disarm_v"], 0.2, 1e-3)
        close(figures["hysteresis_mv"], 100.0, 1.0)


def test_kick_figures_follow_the_takeover_and_the_level():
    code, figures = run_main("kick", write_table(*kick_rows(takeover=0.08e-6, disarm=0.25, arm=0.4)))
    assert code == 0
    close(figures["sense_ratio"], 0.08, 1e-3)
    close(figures["arm_v"], 0.4, 1e-3)
    close(figures["disarm_v"], 0.25, 1e-3)
    close(figures["hysteresis_mv"], 150.0, 1.0)


def test_kick_that_never_rearms_or_never_releases_fails():
    for options in ({"rearms": False}, {"releases": False}):
        code, figures = run_main("kick", write_table(*kick_rows(**options)))
        assert code != 0 and not figures, options


def test_sense_leg_that_never_takes_over_in_time_fails():
    for takeover in (4e-6, 1.45e-6):
        code, figures = run_main("kick", write_table(*kick_rows(takeover=takeover)))
        assert code != 0 and not figures, takeover


def test_kick_that_never_flows_fails():
    code, figures = run_main("kick", write_table(*kick_rows(flows=False)))
    assert code != 0 and not figures


def test_kick_without_its_probes_fails():
    columns, rows = kick_rows()
    for name in ("idle", "sn", "sense"):
        keep = [index for index, column in enumerate(columns) if column != name]
        code, figures = run_main("kick", write_table([columns[i] for i in keep], [[row[i] for i in keep] for row in rows]))
        assert code != 0 and not figures, name


def dip_rows(after=0.53, held=0.3, tau=2e-6, floor=0.0, restarts=True, lowest_at=None):
    """vref holds 0.53 V, sags linearly to held over the dip (100 us to 310 us) and returns to after
    with tau from 320 us; the core current falls to floor of its value during the dip, and to a
    tenth of that within 1 us of lowest_at."""
    rows = []
    for k in range(5001):
        t = k * 1e-7
        if t < 100e-6:
            vref = 0.53
        elif t < 320e-6:
            vref = 0.53 + (held - 0.53) * min(1.0, (t - 100e-6) / 210e-6)
        else:
            vref = after + (held - after) * math.exp(-(t - 320e-6) / tau)
        core = 0.078 * floor if 100e-6 <= t < 320e-6 or (t >= 320e-6 and not restarts) else 0.078
        if lowest_at is not None and abs(t - lowest_at) < 1e-6:
            core *= 0.1
        rows.append((t, vref, core))
    return ["time", "vref", "vr1"], rows


def test_dip_figures_of_a_known_restart():
    code, figures = run_main("dip", write_table(*dip_rows()))
    assert code == 0
    close(figures["i_core_ua"], 0.078 / table.R1_NOMINAL * 1e6, 1e-6)
    close(figures["vref_before"], 0.53, 1e-6)
    close(figures["vref_held"], 0.3, 1e-6)
    close(figures["core_share_dip"], 0.0, 1e-6)
    close(figures["restart_us"], 10.0 + 2.0 * math.log(0.23 / 0.0053), 0.11)


def test_dip_restart_follows_the_output():
    code, figures = run_main("dip", write_table(*dip_rows(tau=5e-6, held=0.1, floor=0.5)))
    assert code == 0
    close(figures["vref_held"], 0.1, 1e-6)
    close(figures["core_share_dip"], 0.5, 1e-6)
    close(figures["restart_us"], 10.0 + 5.0 * math.log(0.43 / 0.0053), 0.11)


def test_dip_takes_the_lowest_core_current_early_or_late():
    for lowest_at in (105e-6, 305e-6):
        code, figures = run_main("dip", write_table(*dip_rows(floor=0.5, lowest_at=lowest_at)))
        assert code == 0
        close(figures["core_share_dip"], 0.05, 1e-6)


def test_dip_output_that_stays_away_fails():
    for after in (0.52, 0.54):
        code, figures = run_main("dip", write_table(*dip_rows(after=after)))
        assert code != 0 and not figures, after


def test_dip_voids_its_figures_when_the_core_stays_off():
    code, figures = run_main("dip", write_table(*dip_rows(restarts=False)))
    assert code == 0
    assert set(figures) == {"i_core_ua"}


def test_dip_without_the_core_probe_fails():
    columns, rows = dip_rows()
    code, figures = run_main("dip", write_table(columns[:-1], [row[:-1] for row in rows]))
    assert code != 0 and not figures


def pulldown_rows(shift=10e-6, leak=60e-12, spare_core=0.078):
    rows = [(k * 1e-6, 0.5, 0.5 - shift, leak, 0.078, spare_core) for k in range(151)]
    return ["time", "vref", "vrefx", "ileak", "vr1", "vr1x"], rows


def test_pulldown_shift_and_output_resistance():
    for shift in (10e-6, -10e-6):
        code, figures = run_main("pulldown", write_table(*pulldown_rows(shift=shift)))
        assert code == 0
        close(figures["vref"], 0.5, 1e-9)
        close(figures["shift_uv"], shift * 1e6, 1e-6)
        close(figures["leak_pa"], 60.0, 1e-6)
        close(figures["r_out_kohm"], shift / 60e-12 * 1e-3, 1e-3)


def test_pulldown_with_a_dead_second_reference_fails():
    code, figures = run_main("pulldown", write_table(*pulldown_rows(spare_core=0.001)))
    assert code != 0 and not figures


def test_pulldown_without_leakage_fails():
    code, figures = run_main("pulldown", write_table(*pulldown_rows(leak=0.0)))
    assert code != 0 and not figures


def inversion_table(m2_ratios):
    """One operating point: M1 at gm UT / ID 0.5 and the M2 units at the given ratios, 27 C."""
    ut = 8.617333262e-5 * 300.15
    columns = ["vr1", "vds2", "na", "vls", "gm_m1", "id_m1"]
    row = [0.078, 0.1, 0.26, 0.07, 0.5 * 1e-6 / ut, 1e-6]
    for unit, ratio in zip("abcdefgh", m2_ratios):
        columns += ["gm_m2" + unit, "id_m2" + unit]
        row += [ratio * 1.25e-7 / ut, 1.25e-7]
    return columns, [row]


def with_temperature(text):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_TEMP", None)
    if text is not None:
        environment["SIGNOFF_TEMP"] = text
    return environment


def test_inversion_figures_with_the_weakest_unit_first_and_last():
    for ratios in ([0.70] + [0.75] * 7, [0.75] * 7 + [0.70]):
        code, figures = run_main("inversion", write_table(*inversion_table(ratios)), with_temperature("27"))
        assert code == 0
        close(figures["gm_ut_id_m1"], 0.5, 1e-6)
        close(figures["gm_ut_id_m2"], 0.70, 1e-6)
        close(figures["vds2_ut"], 0.1 / (8.617333262e-5 * 300.15), 1e-4)
        close(figures["vls_mv"], 70.0, 1e-6)
        close(figures["na_mv"], 260.0, 1e-6)


def test_inversion_follows_the_corner_temperature():
    code, figures = run_main("inversion", write_table(*inversion_table([0.75] * 8)), with_temperature("85"))
    assert code == 0
    close(figures["gm_ut_id_m1"], 0.5 * 358.15 / 300.15, 1e-6)


def test_inversion_without_a_usable_temperature_fails():
    for text in (None, "warm", "1e4"):
        code, figures = run_main("inversion", write_table(*inversion_table([0.75] * 8)), with_temperature(text))
        assert code != 0 and not figures, text


def test_inversion_without_the_level_shift_fails():
    columns, rows = inversion_table([0.75] * 8)
    kept = [index for index, name in enumerate(columns) if name != "vls"]
    code, figures = run_main("inversion", write_table([columns[i] for i in kept], [[rows[0][i] for i in kept]]),
                             with_temperature("27"))
    assert code != 0 and not figures


def test_inversion_with_a_missing_unit_fails():
    columns, rows = inversion_table([0.75] * 7)
    code, figures = run_main("inversion", write_table(columns, rows), with_temperature("27"))
    assert code != 0 and not figures


STACK_COLUMNS = ["v-sweep", "vsupply", "vr1", "vtop", "vref", "tail_vsd", "tail_vsat",
                 "leg_vsd", "leg_vsat", "cas_vsd", "cas_vsat"]


def stack_rows(top=1.32, bottom=0.7, step=0.01, leg_closes=0.75, cascode_closes=0.72):
    """Margins that fall 1 V per V of supply: the tail closes at 0.8 V, the leg and cascode where given."""
    rows, supply = [], top
    while supply > bottom - 1e-9:
        rows.append((supply, supply, 0.078, 0.56, 0.535, supply - 0.7, 0.1,
                     supply - leg_closes + 0.12, 0.12, supply - cascode_closes + 0.08, 0.08))
        supply -= step
    return rows


def run_stack(rows, columns=STACK_COLUMNS):
    return run_main("stack", write_table(columns, rows))


def test_stack_margin_and_lowest_supply_in_both_sweep_orders():
    for rows in (stack_rows(), stack_rows()[::-1]):
        code, figures = run_stack(rows)
        assert code == 0
        close(figures["stack_margin_mv"], 100.0, 1e-6)
        close(figures["stack_supply_min"], 0.8, 1e-9)
        close(figures["vtop_vref_mv"], 25.0, 1e-6)


def test_stack_output_leg_takes_the_worse_device():
    for leg, cascode in ((0.75, 0.72), (0.72, 0.75)):
        for rows in (stack_rows(leg_closes=leg, cascode_closes=cascode),
                     stack_rows(leg_closes=leg, cascode_closes=cascode)[::-1]):
            code, figures = run_stack(rows)
            assert code == 0
            close(figures["leg_margin_mv"], 150.0, 1e-6)
            close(figures["leg_supply_min"], 0.75, 1e-9)


def test_stack_margin_that_never_closes_reports_the_floor():
    for rows in (stack_rows(bottom=0.85), stack_rows(bottom=0.85)[::-1]):
        code, figures = run_stack(rows)
        assert code == 0
        close(figures["stack_supply_below"], 0.85, 1e-9)
        close(figures["leg_supply_below"], 0.85, 1e-9)
        assert "stack_supply_min" not in figures and "leg_supply_min" not in figures


def test_stack_margin_closed_at_the_top_fails():
    rows = [row[:5] + (row[5] - 1.0,) + row[6:] for row in stack_rows()]
    code, figures = run_stack(rows)
    assert code != 0 and not figures
    rows = [row[:9] + (row[9] - 1.0,) + row[10:] for row in stack_rows()]
    code, figures = run_stack(rows)
    assert code != 0 and not figures


def test_stack_without_the_output_leg_fails():
    kept = [index for index, name in enumerate(STACK_COLUMNS) if not name.startswith("cas")]
    rows = [tuple(row[index] for index in kept) for row in stack_rows()]
    code, figures = run_stack(rows, [STACK_COLUMNS[index] for index in kept])
    assert code != 0 and not figures


def minsupply_rows(vref_of, top=0.9, bottom=0.5, step=0.001):
    rows, supply = [], top
    while supply > bottom - 1e-9:
        rows.append((supply, supply, vref_of(supply), 0.078))
        supply -= step
    return rows


def run_minsupply(rows):
    return run_main("minsupply", write_table(["v-sweep", "vsupply", "vref", "vr1"], rows))


def test_minsupply_of_a_falling_output_in_both_sweep_orders():
    rows = minsupply_rows(lambda s: 0.53 - 0.5 * max(0.0, 0.7 - s))
    for ordered in (rows, rows[::-1]):
        code, figures = run_minsupply(ordered)
        assert code == 0
        close(figures["vref_0v9"], 0.53, 1e-9)
        close(figures["vdd_min_v"], 0.7 - 0.0053 / 0.5, 1e-6)
        close(figures["i_core_ua"], 0.078 / table.R1_NOMINAL * 1e6, 1e-6)


def test_minsupply_of_a_rising_output():
    code, figures = run_minsupply(minsupply_rows(lambda s: 0.53 + 0.25 * max(0.0, 0.8 - s)))
    assert code == 0
    close(figures["vdd_min_v"], 0.8 - 0.0053 / 0.25, 1e-6)


def test_minsupply_takes_the_first_exit_walking_down():
    def vref_of(supply):
        if abs(supply - 0.8) < 1e-6:
            return 0.53 + 2 * 0.0053
        return 0.53 - 0.5 * max(0.0, 0.7 - supply)
    code, figures = run_minsupply(minsupply_rows(vref_of))
    assert code == 0
    close(figures["vdd_min_v"], 0.8005, 1e-6)


def test_minsupply_that_never_leaves_the_band_fails():
    code, figures = run_minsupply(minsupply_rows(lambda s: 0.53 - 0.005 * (0.9 - s)))
    assert code != 0 and not figures


def test_minsupply_sweep_below_the_top_fails():
    code, figures = run_minsupply(minsupply_rows(lambda s: 0.53 - 0.5 * max(0.0, 0.7 - s), top=0.85))
    assert code != 0 and not figures


def test_minsupply_voids_its_figures_on_a_dead_core():
    rows = [(s, s, v, 0.005) for s, s, v, _ in minsupply_rows(lambda s: 0.0)]
    code, figures = run_minsupply(rows)
    assert code == 0
    assert set(figures) == {"i_core_ua"}


MUX_COLUMNS = ["frequency", "vr1", "shift", "vref_re", "vref_im", "tap_re", "tap_im"]


def mux_row(ron=11e3, shift=-3e-6, source=230e3, vr1=0.078):
    """One 1 Hz point: the tap sees the source impedance, vref adds ron on top."""
    return [(1.0, vr1, shift, source + ron, -4.0, source, -3.8)]


def test_mux_resistance_and_leakage_of_either_sign():
    for shift in (-3e-6, 2e-6):
        code, figures = run_main("mux", write_table(MUX_COLUMNS, mux_row(shift=shift)))
        assert code == 0
        close(figures["ron_kohm"], 11.0, 1e-4)
        close(figures["leak_uv"], shift * 1e6, 1e-6)
        close(figures["leak_pa"], shift / 11e3 * 1e12, 1e-3)


def test_mux_with_vref_below_its_tap_fails():
    rows = [(1.0, 0.078, -3e-6, 230e3, -4.0, 241e3, -3.8)]
    code, figures = run_main("mux", write_table(MUX_COLUMNS, rows))
    assert code != 0 and not figures


def test_mux_without_the_tap_probe_fails():
    columns = [name for name in MUX_COLUMNS if not name.startswith("tap")]
    rows = [row[:5] for row in mux_row()]
    code, figures = run_main("mux", write_table(columns, rows))
    assert code != 0 and not figures


def test_mux_voids_its_figures_on_a_dead_core():
    code, figures = run_main("mux", write_table(MUX_COLUMNS, mux_row(vr1=0.005)))
    assert code == 0
    assert set(figures) == {"i_core_ua"}


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
WHITE = 100e-9 ** 2       # V^2/Hz
FLICKER = 1e-6 ** 2       # V^2/Hz at 1 Hz


def noise_density(frequency):
    return math.sqrt(WHITE + FLICKER / frequency)


def flicker_and_white_power(low, high):
    return WHITE * (high - low) + FLICKER * math.log(high / low)


def noise_folder(vr1=0.078, rppd_power_share=0.3, source_lines=None, total_scale=1.0):
    """A noise run folder with a known spectrum and known noise sources."""
    folder = tempfile.mkdtemp()
    frequencies = [0.1 * 10 ** (k / 20) for k in range(121)]
    with open(os.path.join(folder, "noise.dat"), "w") as handle:
        handle.write("frequency onoise vr1\n")
        for frequency in frequencies:
            handle.write(f"{frequency:.10e} {noise_density(frequency):.10e} {vr1:.10e}\n")
    power = flicker_and_white_power(10.0, 100e3)
    resistor = math.sqrt(rppd_power_share * power / 2)
    transistor = math.sqrt((1 - rppd_power_share) * power / 3)
    if source_lines is None:
        source_lines = [
            ("n.xdut.xcore.x2.nr1", 9.9e-4),
            ("n.xdut.xcore.x2.nr1_body thermal noise", resistor),
            ("n.xdut.xcore.x2.nr1_body 1/f noise", resistor),
            ("n.xdut.xcore.x2.nr1_end 1 parasitic shot noise", 0.0),
            ("n.xdut.xota.xpa.nsg13_lv_pmos", 1.2e-3),
            ("n.xdut.xota.xpa.nsg13_lv_pmos_flicker", transistor),
            ("n.xdut.xota.xpa.nsg13_lv_pmos_flicker", transistor),
            ("n.xdut.xota.xpa.nsg13_lv_pmos_idid", transistor),
        ]
    with open(os.path.join(folder, noise.NOISE_SOURCES), "w") as handle:
        handle.write("inoise_total = 7.0e-02\n")
        handle.write("inoise_total_n.xdut.xcore.x2.nr1 = 3.0e-03\n")
        handle.write(f"onoise_total = {math.sqrt(power) * total_scale:.10e}\n")
        for name, value in source_lines:
            handle.write(f"onoise_total_{name} = {value:.10e}\n")
    return folder


def run_noise(folder):
    return run_main("noise", os.path.join(folder, "noise.dat"))


def test_band_power_of_white_and_flicker_noise():
    frequencies = [0.1 * 10 ** (k / 10) for k in range(61)]
    white = [100e-9] * len(frequencies)
    close(noise.band_power(frequencies, white, 10.0, 100e3), WHITE * (100e3 - 10.0), 1e-9 * WHITE * 1e5)
    flicker = [1e-6 / math.sqrt(f) for f in frequencies]
    close(noise.band_power(frequencies, flicker, 0.1, 10.0), FLICKER * math.log(100.0), 1e-9 * FLICKER)
    close(noise.band_power(frequencies, flicker, 0.15, 7.0), FLICKER * math.log(7.0 / 0.15), 1e-9 * FLICKER)


def test_band_power_outside_the_sweep_fails():
    frequencies = [1.0, 10.0, 100.0]
    raises(noise.band_power, frequencies, [1.0, 1.0, 1.0], 0.1, 10.0)
    raises(noise.band_power, frequencies, [1.0, 1.0, 1.0], 10.0, 1e3)
    raises(noise.band_power, frequencies[::-1], [1.0, 1.0, 1.0], 1.0, 10.0)


def test_noise_figures_of_a_known_spectrum():
    code, figures = run_noise(noise_folder())
    assert code == 0
    close(figures["noise_lf_uv"], math.sqrt(flicker_and_white_power(0.1, 10.0)) * 1e6, 0.005)
    close(figures["noise_hf_uv"], math.sqrt(flicker_and_white_power(10.0, 100e3)) * 1e6, 0.005)
    close(figures["noise_1k_nv"], noise_density(1e3) * 1e9, 0.05)
    close(figures["rppd_share_pct"], 30.0, 0.01)
    close(figures["i_core_ua"], 0.078 / table.R1_NOMINAL * 1e6, 1e-6)


def test_noise_share_follows_the_resistors():
    code, figures = run_noise(noise_folder(rppd_power_share=0.8))
    assert code == 0
    close(figures["rppd_share_pct"], 80.0, 0.01)


def test_noise_without_rppd_noise_fails():
    for share in (0.0, None):
        if share is None:
            power = flicker_and_white_power(10.0, 100e3)
            lines = [("n.xdut.xota.xpa.nsg13_lv_pmos_idid", math.sqrt(power))]
            folder = noise_folder(source_lines=lines)
        else:
            folder = noise_folder(rppd_power_share=share)
        code, figures = run_noise(folder)
        assert code != 0 and not figures, share


def test_noise_sources_that_miss_the_total_fail():
    for scale in (0.5, 2.0):
        code, figures = run_noise(noise_folder(total_scale=scale))
        assert code != 0 and not figures, scale


def test_noise_with_a_missing_or_garbled_source_list_fails():
    folder = noise_folder()
    os.remove(os.path.join(folder, noise.NOISE_SOURCES))
    code, figures = run_noise(folder)
    assert code != 0 and not figures

    folder = noise_folder()
    with open(os.path.join(folder, noise.NOISE_SOURCES), "a") as handle:
        handle.write("onoise_total_n.xdut.xota.xpb.nsg13_lv_pmos_idid = abc\n")
    code, figures = run_noise(folder)
    assert code != 0 and not figures


def test_noise_voids_its_figures_on_a_dead_core():
    folder = noise_folder(vr1=0.005)
    os.remove(os.path.join(folder, noise.NOISE_SOURCES))
    code, figures = run_noise(folder)
    assert code == 0
    assert set(figures) == {"i_core_ua"}


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_file_fails():
    code, figures = run_main("temp", "/nonexistent/temp.dat")
    assert code != 0 and not figures


def test_garbled_tables_fail():
    cases = [
        "temp-sweep vref vr1\n-40 0.53\n",
        "temp-sweep vref vr1\n-40 0.53 abc\n",
        "temp-sweep vref vr1\n-40 nan 0.078\n",
        "temp-sweep vref\n-40 0.53\n85 0.53\n",
        "",
    ]
    for text in cases:
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        code, figures = run_main("temp", handle.name)
        assert code != 0 and not figures, text


def test_usage_errors_fail():
    script = os.path.join(ROOT, "benches", "temp.py")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    for arguments in (["a.dat", "b.dat"], []):
        result = subprocess.run([sys.executable, script] + arguments, capture_output=True, text=True,
                                env=environment)
        assert result.returncode != 0 and not result.stdout, arguments


def test_enable_voids_its_figures_when_the_core_stays_off():
    code, figures = run_main("enable", write_table(*enable_rows(restarts=False)))
    assert code == 0
    assert set(figures) == {"i_core_ua"}
