# ---------------------------------------------------------------------------
# test_measure.py   measurement code on signals with known answers
# ---------------------------------------------------------------------------
import cmath
import math

import pytest

from nwr import headroom, loop, noise, photons, pulses
from nwr.waves import WaveError, read_table


def train(edges_up, edges_down, stop, step=0.01e-9, level=1.2, rise=0.1e-9):
    """A clean pulse train sampled every step, with linear edges."""
    times, values = [], []
    time = 0.0
    while time <= stop:
        value = 0.0
        for up, down in zip(edges_up, edges_down):
            if up <= time < down:
                value = min(1.0, (time - up) / rise)
            elif down <= time < down + rise:
                value = max(value, 1.0 - (time - down) / rise)
        times.append(time)
        values.append(level * value)
        time += step
    return times, values


# edges and counts

def test_rising_edges_counts_and_places():
    times, values = train([1e-9, 5e-9, 9e-9], [2e-9, 6e-9, 10e-9], 12e-9)
    edges = pulses.rising_edges(times, values, 0.84, 0.36)
    assert len(edges) == 3
    assert edges[1] == pytest.approx(5.05e-9, abs=0.02e-9)


def test_falling_edges_are_not_rising_edges():
    times, values = train([1e-9], [4e-9], 6e-9)
    assert pulses.rising_edges(times, values, 0.84, 0.36)[0] == pytest.approx(1.05e-9, abs=0.02e-9)
    assert pulses.falling_edges(times, values, 0.84, 0.36)[0] == pytest.approx(4.05e-9, abs=0.02e-9)


def test_ringing_inside_the_band_counts_once():
    times = [index * 1e-10 for index in range(200)]
    values = [0.0] * 20 + [1.2] * 30 + [0.6, 0.9, 0.5, 1.0] * 10 + [1.2] * 110
    assert len(pulses.rising_edges(times, values, 0.84, 0.36)) == 1


def test_edges_reject_bad_input():
    with pytest.raises(ValueError):
        pulses.rising_edges([0, 1], [0], 0.8, 0.4)
    with pytest.raises(ValueError):
        pulses.rising_edges([0, 1, 2], [0, 1, 0], 0.4, 0.8)


def test_window_includes_interpolated_ends():
    assert pulses.window([0, 10], [0, 100], 2, 3) == pytest.approx([20, 30])
    assert max(pulses.window([0, 1, 2, 3], [0, 5, 1, 0], 0.5, 2.5)) == 5
    with pytest.raises(ValueError):
        pulses.window([0, 10], [0, 100], 3, 2)
    with pytest.raises(ValueError):
        pulses.window([0, 10], [0, 100], 5, 12)


def test_value_at_interpolates_and_refuses_outside():
    assert pulses.value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(ValueError):
        pulses.value_at([0, 1, 2], [0, 10, 30], 3)


# jitter

def test_jitter_is_noise_over_slope():
    assert noise.rms_jitter(3e-3, 0.2e9) == pytest.approx(15e-12)
    assert noise.rms_jitter(3e-3, -0.2e9) == pytest.approx(15e-12)


def test_jitter_rejects_bad_input():
    with pytest.raises(ValueError):
        noise.rms_jitter(-1e-3, 1e9)
    with pytest.raises(ValueError):
        noise.rms_jitter(1e-3, 0)


# loops

def two_pole_loop(gain, first, second, frequencies):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def sweep(start, stop, points=2000):
    ratio = (stop / start) ** (1 / (points - 1))
    return [start * ratio ** index for index in range(points)]


def test_phase_margin_of_a_two_pole_loop():
    frequencies = sweep(1, 1e9)
    gain, first, second = 1000.0, 100.0, 1e5
    margin, crossover = loop.phase_margin(frequencies, two_pole_loop(gain, first, second, frequencies))
    # the exact crossing of |T| = 1
    f = crossover
    assert abs(two_pole_loop(gain, first, second, [f])[0]) == pytest.approx(1, rel=0.01)
    expected = 180 - math.degrees(math.atan(f / first)) - math.degrees(math.atan(f / second))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 40 < margin < 60


def test_phase_margin_refuses_an_inverted_loop():
    frequencies = sweep(1, 1e9)
    inverted = [-value for value in two_pole_loop(1000, 100, 1e6, frequencies)]
    with pytest.raises(ValueError):
        loop.phase_margin(frequencies, inverted)


def test_phase_margin_needs_a_crossing():
    frequencies = sweep(1, 1e3)
    with pytest.raises(ValueError):
        loop.phase_margin(frequencies, two_pole_loop(1e6, 100, 1e6, frequencies))


@pytest.mark.parametrize("q", [0.5, 0.7, 2.0, 5.0])
def test_pole_pair_q(q):
    natural = 9e6
    frequencies = sweep(1e4, 1e9)
    response = [1 / (1 - (f / natural) ** 2 + 1j * f / (natural * q)) for f in frequencies]
    found, where = loop.pole_pair_q(frequencies, response)
    assert found == pytest.approx(q, rel=0.02)
    assert where == pytest.approx(natural, rel=0.02)


# photon trains

def photon_table(count_up, count_down, photon_times, stop=400e-9, wire_after=10e-6, state_after=0.0):
    step = 0.05e-9
    table = {name: [] for name in ("time", "trig", "count", "vdd", "rdy", "h", "wire", "snspd", "vamp", "blank",
                                   "nominal")}
    time = 0.0
    while time <= stop:
        trig = 1.0 if any(p <= time < p + 0.1e-9 for p in photon_times) else 0.0
        count = 1.2 if any(u <= time < d for u, d in zip(count_up, count_down)) else 0.0
        blank = 1.2 if any(u <= time < d + 8e-9 for u, d in zip(count_up, count_down)) else 0.0
        node = 0.06 if any(p <= time < p + 2e-9 for p in photon_times) else 0.0
        table["time"].append(time)
        table["trig"].append(trig)
        table["count"].append(count)
        table["vdd"].append(1.2)
        table["rdy"].append(1.2)
        table["h"].append(state_after if time > photon_times[-1] + 50e-9 else 0.0)
        table["wire"].append(wire_after if time > photon_times[0] + 30e-9 else 10e-6)
        table["snspd"].append(node)
        table["vamp"].append(0.35 - (0.2 if count > 0 else 0.0))
        table["blank"].append(blank)
        table["nominal"].append(10e-6)
        time += step
    return table


def test_photon_counts_delay_and_no_latch():
    photon_times = [100e-9, 150e-9]
    table = photon_table([101.8e-9, 151.8e-9], [121.8e-9, 171.8e-9], photon_times)
    values = photons.figures(table)
    assert values["counts"] == 2
    assert values["extra_counts"] == 0
    assert values["latched"] == 0
    assert values["delay_ns"] == pytest.approx(1.8, abs=0.06)


def test_an_extra_pulse_is_counted():
    photon_times = [100e-9, 150e-9]
    table = photon_table([101.8e-9, 130e-9, 151.8e-9], [121.8e-9, 131e-9, 171.8e-9], photon_times)
    values = photons.figures(table)
    assert values["counts"] == 3
    assert values["extra_counts"] == 1


@pytest.mark.parametrize("wire_after, state_after", [(6.7e-6, 0.0), (10e-6, 1.0)])
def test_latch_is_seen_by_current_or_state(wire_after, state_after):
    photon_times = [100e-9, 150e-9]
    table = photon_table([101.8e-9, 151.8e-9], [121.8e-9, 171.8e-9], photon_times,
                         wire_after=wire_after, state_after=state_after)
    assert photons.figures(table)["latched"] == 1


def test_worst_delay_in_both_orders():
    photon_times = [100e-9, 150e-9]
    slow_second = photons.figures(photon_table([101.8e-9, 153e-9], [121.8e-9, 173e-9], photon_times))
    slow_first = photons.figures(photon_table([103e-9, 151.8e-9], [123e-9, 171.8e-9], photon_times))
    assert slow_second["delay_max_ns"] == pytest.approx(3.0, abs=0.06)
    assert slow_first["delay_max_ns"] == pytest.approx(3.0, abs=0.06)
    assert slow_first["delay_ns"] == pytest.approx(3.0, abs=0.06)
    assert slow_second["delay_ns"] == pytest.approx(1.8, abs=0.06)


def test_record_too_short_for_the_latch_check():
    table = photon_table([101.8e-9], [121.8e-9], [100e-9], stop=150e-9)
    with pytest.raises(WaveError):
        photons.figures(table)


def test_no_photon_fails():
    table = photon_table([101.8e-9], [121.8e-9], [100e-9])
    table["trig"] = [0.0] * len(table["trig"])
    with pytest.raises(WaveError):
        photons.figures(table)


# tables

def test_read_table(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" time  a\n 0 1\n 1e-9 2\n 2e-9 3\n")
    assert read_table(path)["a"] == [1, 2, 3]


@pytest.mark.parametrize("text", [
    "",
    " time a\n 0 1\n",
    " time a\n 0 1\n 1 2 3\n 2 3\n",
    " time a\n 0 1\n 1 x\n 2 3\n",
    " time a\n 0 1\n 1 nan\n 2 3\n",
    " time a\n 1 1\n 0 2\n 2 3\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "none.dat")


def test_main_fails_on_a_missing_table(tmp_path, capsys):
    assert photons.main(["photons", str(tmp_path / "none.dat")]) == 1


# jitter from a bench log

def summary_text(values, names=None):
    names = names or ["onoise_total", "onoise_total_m1", "onoise_total_m1_flicker",
                      "onoise_total_m1_thermal", "onoise_total_r2", "onoise_total_r2_thermal"]
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


JITTER_LOG = ("noise_idle_mv = 1.5\nnoise_hot_mv = 2.0\ncomp_noise_mv = 0.3\n"
              "vthr_noise_mv = 0.2\nother = 5\nslope_v_per_ns = 0.25\n")


def write_bench_folder(folder, log=JITTER_LOG, summary=None):
    (folder / "run.log").write_text(log)
    summary = summary or summary_text([5e-3, 4e10, 3.2e-3, 2.4e-3, 3e10, 3e-3])
    (folder / "noise_hot.raw").write_text(summary)
    (folder / "noise_idle.raw").write_text(summary_text([1.5e-3, 1e7, 1e-3, 0, 1.1e7, 1.118034e-3]))


def test_jitter_from_log(tmp_path, capsys):
    write_bench_folder(tmp_path)
    assert noise.main(["jitter", str(tmp_path / "run.log")]) == 0
    output = capsys.readouterr().out
    total = math.sqrt(2.0 ** 2 + 0.3 ** 2 + 0.2 ** 2)
    assert f"total_noise_mv = {total:.6g}" in output
    assert f"rms_ps = {total / 0.25:.6g}" in output
    assert "noise_mv = 2" in output
    assert output.index("m1") < output.index("r2")


def test_jitter_keeps_the_larger_state(tmp_path, capsys):
    write_bench_folder(tmp_path, log=JITTER_LOG.replace("noise_idle_mv = 1.5", "noise_idle_mv = 2.5"))
    assert noise.main(["jitter", str(tmp_path / "run.log")]) == 0
    assert "noise_mv = 2.5" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "noise_idle_mv = 1.0\nnoise_hot_mv = 2.0\n",
    JITTER_LOG.replace("slope_v_per_ns = 0.25", "slope_v_per_ns = x"),
    JITTER_LOG + "slope_v_per_ns = 0.3\n",
    JITTER_LOG.replace("comp_noise_mv = 0.3", "comp_noise_mv = nan"),
    JITTER_LOG.replace("slope_v_per_ns = 0.25", "slope_v_per_ns = 0"),
    JITTER_LOG.replace("vthr_noise_mv = 0.2", "vthr_noise_mv = -0.2"),
])
def test_jitter_log_garbled(tmp_path, text):
    write_bench_folder(tmp_path, log=text)
    assert noise.main(["jitter", str(tmp_path / "run.log")]) == 1


def test_jitter_needs_the_summary(tmp_path):
    write_bench_folder(tmp_path)
    (tmp_path / "noise_hot.raw").unlink()
    assert noise.main(["jitter", str(tmp_path / "run.log")]) == 1


def test_contributions_in_both_orders():
    first = noise.contributions(noise.read_summary(summary_text([5e-3, 4e10, 3.2e-3, 2.4e-3, 3e10, 3e-3])))
    second = noise.contributions(noise.read_summary(summary_text([5e-3, 3e10, 3e-3, 0, 4e10, 4e-3])))
    assert [name for name, _ in first] == ["m1", "r2"]
    assert [value for _, value in first] == pytest.approx([4e-3, 3e-3])
    assert [name for name, _ in second] == ["r2", "m1"]
    assert [value for _, value in second] == pytest.approx([4e-3, 3e-3])


def test_repeated_sources_add_in_power():
    names = ["onoise_total", "onoise_total_m1", "onoise_total_m1_flicker", "onoise_total_m1_flicker"]
    summary = noise.read_summary(summary_text([5e-3, 1.0, 3e-3, 4e-3], names=names))
    assert noise.contributions(summary) == [("m1", pytest.approx(5e-3))]


def test_sources_that_miss_the_total_fail():
    summary = noise.read_summary(summary_text([9e-3, 4e10, 3.2e-3, 2.4e-3, 3e10, 3e-3]))
    with pytest.raises(ValueError):
        noise.contributions(summary)


@pytest.mark.parametrize("text", [
    "",
    summary_text([5e-3, 4e-3, 3.9e-3, 0.5e-3, 3e-3]),
    summary_text([5e-3, 4e-3, 3.9e-3, 0.5e-3, 3e-3, "x"]),
    summary_text([5e-3, 4e-3, 3.9e-3, 0.5e-3, 3e-3, 3e-3]).replace("No. Points: 1", "No. Points: 2"),
])
def test_garbled_summaries_fail(text):
    with pytest.raises(ValueError):
        noise.read_summary(text)


def test_names_with_spaces():
    names = ["onoise_total", "onoise_total_r1", "onoise_total_r1_body 1/f noise", "onoise_total_r1_body thermal noise"]
    summary = noise.read_summary(summary_text([5e-3, 1e9, 3e-3, 4e-3], names=names))
    assert noise.contributions(summary) == [("r1", pytest.approx(5e-3))]


def test_summary_without_device_totals_fails():
    summary = noise.read_summary(summary_text([4e-3, 4e-3], names=["onoise_total", "onoise_total_m1"]))
    with pytest.raises(ValueError):
        noise.contributions(summary)


def test_startup_split_at_the_last_photon():
    photon_times = [100e-9, 150e-9]
    table = photon_table([60e-9, 151.8e-9], [61e-9, 171.8e-9], photon_times)
    values = photons.figures(table, startup=True)
    assert "spurious" not in photons.figures(table)
    assert values["spurious"] == 1
    assert values["detected"] == 1


def test_a_wire_without_bias_counts_as_latched():
    photon_times = [100e-9, 150e-9]
    table = photon_table([101.8e-9, 151.8e-9], [121.8e-9, 171.8e-9], photon_times, wire_after=0.0)
    table["wire"] = [0.0] * len(table["wire"])
    assert photons.figures(table)["latched"] == 1


def test_ready_before_the_first_photon():
    photon_times = [100e-9, 150e-9]
    table = photon_table([101.8e-9, 151.8e-9], [121.8e-9, 171.8e-9], photon_times)
    assert photons.figures(table)["ready"] == 1


def test_not_ready_while_rdy_is_low():
    photon_times = [100e-9, 150e-9]
    table = photon_table([101.8e-9, 151.8e-9], [121.8e-9, 171.8e-9], photon_times)
    table["rdy"] = [0.0 if time < 120e-9 else 1.2 for time in table["time"]]
    assert photons.figures(table)["ready"] == 0


@pytest.mark.parametrize("share, ready", [(0.9, 0), (0.97, 1), (1.03, 1), (1.1, 0)])
def test_ready_needs_the_code_current(share, ready):
    photon_times = [100e-9, 150e-9]
    table = photon_table([101.8e-9, 151.8e-9], [121.8e-9, 171.8e-9], photon_times)
    table["wire"] = [10e-6 * share if time < 100e-9 else value for time, value in zip(table["time"], table["wire"])]
    assert photons.figures(table)["ready"] == ready


def test_a_table_without_rdy_fails():
    photon_times = [100e-9, 150e-9]
    table = photon_table([101.8e-9, 151.8e-9], [121.8e-9, 171.8e-9], photon_times)
    del table["rdy"]
    with pytest.raises(WaveError):
        photons.figures(table)


# headroom

HEADROOM_LOG = ("vamp_base_mv = 407\n"
                "headroom xamp.xm1 0.165 0.095\n"
                "headroom xcomp.xmt 0.235 0.141\n"
                "headroom xdac.xmc4 -0.79 -0.10\n")


def test_headroom_margins_and_worst(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(HEADROOM_LOG)
    assert headroom.main(["headroom", str(log)]) == 0
    output = capsys.readouterr().out
    assert "margin_xamp_xm1_mv = 70" in output
    assert "margin_xdac_xmc4_mv = 690" in output
    assert "worst_margin_mv = 70" in output
    assert "worst device: xamp.xm1" in output


@pytest.mark.parametrize("order", [0, 1])
def test_headroom_worst_in_both_orders(order):
    lines = ["headroom a 0.30 0.10", "headroom b 0.20 0.15"]
    margins = headroom.read_margins("\n".join(lines if order else lines[::-1]))
    assert min(margins, key=margins.get) == "b"
    assert margins["b"] == pytest.approx(0.05)


@pytest.mark.parametrize("text", [
    "vamp_base_mv = 407\n",
    "headroom xamp.xm1 0.165\n",
    "headroom xamp.xm1 0.165 x\n",
    "headroom xamp.xm1 0.165 0.1\nheadroom xamp.xm1 0.17 0.1\n",
])
def test_headroom_garbled(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    assert headroom.main(["headroom", str(log)]) == 1
