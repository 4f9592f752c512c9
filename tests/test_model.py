# ---------------------------------------------------------------------------
# test_model.py   model bench measurements and the model's own checks
# ---------------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import pytest

from nwr import model_decks, model_measure
from nwr.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def pwl(points, times):
    """Piecewise-linear signal through (time, value) points, sampled at times."""
    values = []
    for time in times:
        if time <= points[0][0]:
            values.append(points[0][1])
            continue
        for (start, low), (stop, high) in zip(points, points[1:]):
            if start <= time <= stop:
                values.append(low + (high - low) * (time - start) / (stop - start))
                break
        else:
            values.append(points[-1][1])
    return values


def decision_table(rdy=1.2):
    """A decision record with known events (times in ns)."""
    times = [index * 5e-12 for index in range(10001)]
    edge = 0.05

    def logic(rise, fall):
        return pwl([(0, 0), (rise - edge / 2, 0), (rise + edge / 2, 1.2),
                    (fall - edge / 2, 1.2), (fall + edge / 2, 0), (60, 0)],
                   [time / NS for time in times])

    nanoseconds = [time / NS for time in times]
    switch = pwl([(0, 0), (6.62, 0), (6.72, 6.6e-3), (27.42, 6.6e-3), (27.92, 3e-3),
                  (31.92, 3e-3), (32.42, 0), (60, 0)], nanoseconds)
    return {
        "time": times,
        "vamp": pwl([(0, 0.35), (5, 0.35), (6.25, 0.1), (14, 0.1), (18, 0.35), (60, 0.35)],
                    nanoseconds),
        "det": logic(6.15, 19.04),
        "q": logic(6.42, 26.42),
        "count": logic(6.48, 26.48),
        "steer": logic(6.5, 10.92),
        "blank": logic(6.5, 33.82),
        "rdy": [rdy] * len(times),
        "vdd": [1.2] * len(times),
        "node": [0.01 * (50e-6 + value) for value in switch],
        "wire": pwl([(0, 10e-6), (6.62, 10e-6), (6.72, 0), (12.42, 0), (14.92, 10e-6),
                     (60, 10e-6)], nanoseconds),
    }


# ---------------------------------------------------------------------------
# Amplifier fit
# ---------------------------------------------------------------------------

def two_pole(gain, first, second, frequencies, sign=-1):
    return [sign * gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def test_two_pole_fit_returns_gain_and_poles():
    frequencies = [10e6 * 10 ** (index / 20) for index in range(50)]
    gain, first, second = model_measure.two_pole_fit(
        frequencies, two_pole(12.8, 145e6, 1.35e9, frequencies), 30e6, 1e9)
    assert gain == pytest.approx(12.8, rel=1e-3)
    assert first == pytest.approx(145e6, rel=1e-3)
    assert second == pytest.approx(1.35e9, rel=1e-3)


def test_two_pole_fit_refuses_a_non_inverting_or_thin_response():
    frequencies = [10e6 * 10 ** (index / 20) for index in range(50)]
    with pytest.raises(ValueError):
        model_measure.two_pole_fit(frequencies, two_pole(12.8, 145e6, 1.35e9, frequencies, 1),
                                   30e6, 1e9)
    with pytest.raises(ValueError):
        model_measure.two_pole_fit(frequencies, two_pole(12.8, 145e6, 1.35e9, frequencies),
                                   30e6, 35e6)


# ---------------------------------------------------------------------------
# Comparator law
# ---------------------------------------------------------------------------

def test_comparator_law_recovers_fixed_delay_and_integral():
    slopes = [0.1e9, 0.2e9, 0.4e9]
    delays = [0.11e-9 + math.sqrt(2 * 54e-12 / slope) for slope in slopes]
    fixed, integral = model_measure.comparator_law(slopes, delays)
    assert fixed == pytest.approx(0.11e-9, rel=1e-6)
    assert integral == pytest.approx(54e-12, rel=1e-6)
    assert model_measure.comparator_delay(fixed, integral, 0.2e9) == pytest.approx(delays[1])


def test_comparator_law_refuses_bad_ramps():
    with pytest.raises(ValueError):
        model_measure.comparator_law([0.1e9], [1e-9])
    with pytest.raises(ValueError):
        model_measure.comparator_law([0.1e9, 0.1e9], [1e-9, 1e-9])
    with pytest.raises(ValueError):
        model_measure.comparator_law([0.1e9, 0.4e9], [0.7e-9, 1.1e-9])
    with pytest.raises(ValueError):
        model_measure.comparator_law([-0.1e9, 0.4e9], [1.1e-9, 0.7e-9])


# ---------------------------------------------------------------------------
# Crossings and the decision record
# ---------------------------------------------------------------------------

def test_crossing_tells_falling_from_rising():
    times = [0, 1, 2, 3, 4]
    values = [0, 2, 4, 2, 0]
    assert model_measure.crossing(times, values, 3, falling=False) == pytest.approx((1.5, 2))
    assert model_measure.crossing(times, values, 3, falling=True) == pytest.approx((2.5, -2))
    with pytest.raises(ValueError):
        model_measure.crossing(times, values, 5, falling=True)


def test_decision_figures_of_a_known_record():
    figures = model_measure.decision_figures(decision_table(), 0.28, 0.29, 0.01, 4e-9)
    expected = {
        "slope": 0.2e9,
        "comp_delay": 0.8e-9,
        "comp_release": 2.0e-9,
        "latch_q": 0.27e-9,
        "latch_count": 0.33e-9,
        "holdoff": 20e-9,
        "steer": 4.5e-9,
        "blank": 7.4e-9,
        "close": 0.25e-9,
        "switch_edge": 0.08e-9 / math.log(9),
        "switch_on": 6.6e-3,
        "release": 1.229e-9,
        "damper": 5.78e-9,
        "damper_conductance": 3e-3,
        "release_edge": 0.4e-9 / math.log(9),
        "damper_edge": 0.4e-9 / math.log(9),
        "steer_off": 0.25e-9,
        "return_start": 1.5e-9,
        "return_end": 4.0e-9,
        "code_current": 10e-6,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.01, abs=2e-12), name


def test_decision_figures_refuse_a_missing_column_or_an_unready_start():
    table = decision_table()
    del table["steer"]
    with pytest.raises(WaveError):
        model_measure.decision_figures(table, 0.28, 0.29, 0.01, 4e-9)
    with pytest.raises(ValueError):
        model_measure.decision_figures(decision_table(rdy=0.0), 0.28, 0.29, 0.01, 4e-9)
    with pytest.raises(ValueError):
        model_measure.decision_figures(decision_table(), 0.05, 0.29, 0.01, 4e-9)


def release_table(dips):
    """A photon record whose wire dips by (depth_ua, start_ns) for 1 ns each."""
    time = [index * 0.05e-9 for index in range(801)]
    count = [1.2 if 5e-9 <= moment < 10e-9 else 0.0 for moment in time]
    wire = [10e-6 - sum(depth * 1e-6 for depth, start in dips
                        if start * 1e-9 <= moment < (start + 1) * 1e-9) for moment in time]
    return {"time": time, "count": count, "wire": wire, "nominal": [10e-6] * len(time),
            "vdd": [1.2] * len(time)}


def test_release_charges_of_known_dips():
    # 4 uA for 1 ns at the release and 2 uA for 1 ns at the damper
    selected, damper = model_measure.release_charges(release_table([(4, 12), (2, 16)]), 4e-9, 15e-9)
    assert selected == pytest.approx(4e-15, rel=0.03)
    assert damper == pytest.approx(2e-15, rel=0.03)
    # a dip while count is high belongs to neither
    selected, damper = model_measure.release_charges(release_table([(4, 6)]), 4e-9, 15e-9)
    assert selected == pytest.approx(0, abs=1e-18) and damper == pytest.approx(0, abs=1e-18)
    with pytest.raises(ValueError):
        model_measure.release_charges(release_table([(4, 12)]), 4e-9, 40e-9)
    with pytest.raises(ValueError):
        model_measure.release_charges(release_table([(4, 12)]), 20e-9, 15e-9)
    with pytest.raises(ValueError):
        model_measure.release_charges({"time": [0, 1], "count": [0, 0]}, 4e-9, 15e-9)


def test_quench_resistance_adds_the_selected_bits():
    bits = [5000.0, 2500.0, 1250.0, 625.0, 312.5, 156.25, 78.125]
    assert model_measure.quench_resistance(32, bits) == pytest.approx(156.25)
    assert model_measure.quench_resistance(96, bits) == pytest.approx(156.25 / 3)
    assert model_measure.quench_resistance(127, bits) == pytest.approx(5000.0 / 127)
    with pytest.raises(ValueError):
        model_measure.quench_resistance(0, bits)
    with pytest.raises(ValueError):
        model_measure.quench_resistance(128, bits)
    with pytest.raises(ValueError):
        model_measure.quench_resistance(1, [0.0] + bits[1:])


def test_error_percent():
    assert model_measure.error_percent(2.2, 2.0) == pytest.approx(10.0)
    assert model_measure.error_percent(1.8, 2.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model_measure.error_percent(1.0, 0.0)


# ---------------------------------------------------------------------------
# Decks, logs and parameter files
# ---------------------------------------------------------------------------

def test_spice_numbers():
    assert model_decks.spice_number("10k") == pytest.approx(1e4)
    assert model_decks.spice_number("1meg") == pytest.approx(1e6)
    assert model_decks.spice_number("100f") == pytest.approx(1e-13)
    assert model_decks.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert model_decks.spice_number("50n") == pytest.approx(5e-8)
    with pytest.raises(ValueError):
        model_decks.spice_number("ten")
    with pytest.raises(ValueError):
        model_decks.spice_number("5x")


def test_log_figures_and_failures():
    text = "a = 1.5\nb = \nc = nan\nd = 2e-3\nnoise line\n"
    assert model_decks.figures(text) == {"a": 1.5, "d": 2e-3}
    assert list(model_decks.figure_lines("x = 2\nx = 1\n", strict=True)) == [("x", 2.0), ("x", 1.0)]
    for garbled in ("b = \n", "c = nan\n"):
        with pytest.raises(ValueError):
            list(model_decks.figure_lines(garbled, strict=True))
    log = "ok\nError: measure  f_low  when(WHEN) : out of interval\nWarning: Transient op used\n"
    assert len(model_decks.failures(log)) == 2
    assert model_decks.failures("x = 1\n") == []
    with pytest.raises(ValueError):
        model_decks.require({"a": 1.0}, ("a", "b"), "deck")


def test_nanowire_parameters_follow_the_bench_wire():
    parameters = model_decks.nanowire_parameters((ROOT / "bench" / "snspd.spice").read_text())
    assert parameters["lk_nh"] == pytest.approx(50)
    assert parameters["rhot_kohm"] == pytest.approx(10)
    assert parameters["icrit_ua"] == pytest.approx(22)
    assert parameters["iheal_ua"] == pytest.approx(2)
    assert parameters["theal_ps"] == pytest.approx(100)
    assert parameters["cpad_ff"] == pytest.approx(100)
    assert parameters["lbond_nh"] == pytest.approx(1)
    with pytest.raises(ValueError):
        model_decks.nanowire_parameters(".subckt snspd pin trig vss lk=50n\n.ends\n")


def test_render_fills_every_placeholder():
    loads = model_decks.wire_loads("cw_snspd snspd vss 10f\ncw_q q vss 10f\n")
    text = model_decks.render(".include @HEADER@\n@LOADS snspd q@\n.inc @ROOT@/x\n",
                              "h.spice", "n.spice", "/root", loads)
    assert text == ".include h.spice\ncw_snspd snspd 0 10f\ncw_q q 0 10f\n.inc /root/x\n"
    with pytest.raises(ValueError):
        model_decks.render("@LOADS vamp@\n", "h", "n", "/r", loads)
    with pytest.raises(ValueError):
        model_decks.render("@NETLIST @\n", "h", "n", "/r", loads)
    with pytest.raises(ValueError):
        model_decks.wire_loads("no loads here\n")


def test_blocks_follow_the_top_level_wiring():
    top = (".subckt nwr_top vdd vss snspd\n"
           "xamp vdd vss snspd\n+ vamp nwr_amp\n"
           "xcomp vdd vss vamp det nwr_comp\n"
           "cw_vamp vamp vss 4f\n.ends nwr_top\n"
           "xother a b c nwr_amp\n")
    blocks = model_decks.top_blocks(top)
    assert set(blocks) == {"xamp", "xcomp"}
    text = model_decks.render("@BLOCKS xcomp xamp:vamp=probe@\n", "h", "n", "/r", {}, blocks)
    assert text == "xcomp vdd 0 vamp det nwr_comp\nxamp vdd 0 snspd probe nwr_amp\n"
    with pytest.raises(ValueError):
        model_decks.render("@BLOCKS xlatch@\n", "h", "n", "/r", {}, blocks)
    with pytest.raises(ValueError):
        model_decks.render("@BLOCKS xamp:det=probe@\n", "h", "n", "/r", {}, blocks)
    with pytest.raises(ValueError):
        model_decks.top_blocks("xamp a b nwr_amp\n")
    assert model_decks.top_header(top) == ".subckt nwr_top vdd vss snspd"
    wrapped = ".subckt nwr_top vdd vss\n+ snspd count\nxamp vdd vss snspd nwr_amp\n.ends\n"
    assert model_decks.top_header(wrapped) == ".subckt nwr_top vdd vss snspd count"
    assert model_decks.render("@TOP@\n", "h", "n", "/r", {}, blocks, "X") == "X\n"
    with pytest.raises(ValueError):
        model_decks.render("@TOP@\n", "h", "n", "/r", {}, blocks)
    with pytest.raises(ValueError):
        model_decks.top_header("xamp a b nwr_amp\n")


def test_parameter_file_refuses_bad_entries():
    text = model_decks.parameter_file({"amp_gain": 12.5, "lk_nh": 50.0}, "test")
    assert text.splitlines()[1].split() == ["amp_gain", "12.5"]
    with pytest.raises(ValueError):
        model_decks.parameter_file({"Bad-Name": 1.0}, "test")
    with pytest.raises(ValueError):
        model_decks.parameter_file({"amp_gain": float("nan")}, "test")


# ---------------------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    compiled = folder / "nwr_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(compiled),
                    str(ROOT / "model" / "nwr_model.sv"),
                    str(ROOT / "model" / "nwr_model_tb.sv")], check=True)
    return compiled


def simulate(model, folder, lines, *arguments):
    parameters = folder / "parameters.txt"
    parameters.write_text(lines)
    result = subprocess.run(["vvp", "-n", str(model), f"+nwr_params={parameters}",
                             "+photons=1", "+first_ns=20"] + list(arguments),
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr, model_decks.figures(result.stdout)


def test_model_holdoff_follows_codes_2_and_3(model, tmp_path):
    lines = "holdoff_ns 20\nholdoff3_ns 15\n"
    _, _, code2 = simulate(model, tmp_path, lines, "+holdoff=2")
    _, _, code3 = simulate(model, tmp_path, lines, "+holdoff=3")
    _, _, code0 = simulate(model, tmp_path, lines, "+holdoff=0")
    assert code2["count_width_ns"] == pytest.approx(20, abs=0.01)
    assert code3["count_width_ns"] == pytest.approx(15, abs=0.01)
    assert code0["count_width_ns"] == pytest.approx(60, abs=0.01)
    assert code2["counts"] == 1 and code2["latched"] == 0


def test_model_wire_latches_on_the_load_alone(model, tmp_path):
    # With no detection the hotspot keeps 20 kohm || 10 kohm across 10 uA.
    _, _, found = simulate(model, tmp_path, "threshold_mv 2000\nr_load_kohm 20\n")
    assert found["counts"] == 0
    assert found["latched"] == 1
    assert found["node_peak_mv"] == pytest.approx(10 * 20 * 10 / 30, rel=0.01)


@pytest.mark.parametrize("lines", ["amp_gain twelve\n", "amp_gain 12 13\n", "amp_gian 12\n",
                                   "amp_gain\n"])
def test_model_stops_on_a_garbled_parameter_file(model, tmp_path, lines):
    code, text, found = simulate(model, tmp_path, "# typical\n\n" + lines)
    assert code != 0
    assert "FATAL" in text.upper()
    assert "counts" not in found


def test_model_stops_on_a_missing_parameter_file(model, tmp_path):
    result = subprocess.run(["vvp", "-n", str(model), f"+nwr_params={tmp_path / 'absent.txt'}",
                             "+photons=1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
