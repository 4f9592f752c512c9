# ---------------------------------------------------------------------------
# test_maps.py   count-rate map measurements and spot-check rules
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

import rate_maps
from nwr import maps_measure, maps_spot
from nwr.maps_measure import MapError

ROOT = Path(__file__).resolve().parents[1]


def run_text(times, **figures):
    values = {"photons": 3, "counts": len(times), "first_ns": 50, "period_ns": 50,
              "model_afterpulses": 0, "latched": 0, "latch_events": 0, "hotspot_end": 0,
              "wire_end_ua": 10.0}
    values.update(figures)
    lines = ["nwr_model: no +nwr_params, typical defaults"]
    lines += [f"count_ns = {time:.4f}" for time in times]
    lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def map_row(code, full=True, counts=30, latched=0, events=0, afterpulses=0, status="ok"):
    return {"bias": str(code), "window_photons": "12", "window_a": "12" if full else "5",
            "window_b": "12" if full else "6", "counts": str(counts), "latched": str(latched),
            "latch_events": str(events), "afterpulses": str(afterpulses), "status": status,
            "period_ns": "50.0"}


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_parse_run_reads_counts_and_figures():
    figures, counts = maps_measure.parse_run(run_text([52.0, 102.0, 152.0]))
    assert counts == [52.0, 102.0, 152.0]
    assert figures["photons"] == 3
    assert figures["wire_end_ua"] == 10.0


@pytest.mark.parametrize("text", [
    run_text([52.0, 102.0], counts=3),
    run_text([52.0]).replace("latched = 0\n", ""),
    run_text([52.0]).replace("wire_end_ua = 10.0", "wire_end_ua = nan"),
    run_text([52.0]).replace("count_ns = 52.0000", "count_ns = 52.0.1"),
    run_text([102.0, 52.0]),
    "",
])
def test_parse_run_rejects_garbled_output(text):
    with pytest.raises(MapError):
        maps_measure.parse_run(text)


# ---------------------------------------------------------------------------
# Trains
# ---------------------------------------------------------------------------

def test_every_other_photon_gives_half_the_photon_rate():
    photons = maps_measure.photon_times(50.0, 30.0, 30)
    counts = [photon + 2.0 for photon in photons[::2]]
    train = maps_measure.train_figures(counts, 50.0, 30.0, 30, 6, 12)
    assert train["window_a"] == 6 and train["window_b"] == 6
    assert train["count_mhz"] == pytest.approx(1e3 / 60.0, rel=1e-9)
    assert train["settled"] == 1
    assert train["afterpulses"] == 0


def test_every_photon_counted_gives_the_photon_rate():
    photons = maps_measure.photon_times(50.0, 50.0, 30)
    train = maps_measure.train_figures([photon + 2.0 for photon in photons], 50.0, 50.0, 30, 6, 12)
    assert train["count_mhz"] == pytest.approx(20.0, rel=1e-9)


def test_windows_that_differ_are_unsettled_in_both_orders():
    photons = maps_measure.photon_times(0.0, 10.0, 30)
    early = [photon + 1.0 for photon in photons[6:18]] + [photons[20] + 1.0]
    late = [photon + 1.0 for photon in photons[6:7]] + [photon + 1.0 for photon in photons[18:30]]
    for counts in (early, late):
        train = maps_measure.train_figures(counts, 0.0, 10.0, 30, 6, 12)
        assert train["settled"] == 0
        assert abs(train["window_a"] - train["window_b"]) == 11


def test_a_train_too_short_for_its_windows_fails():
    with pytest.raises(MapError):
        maps_measure.train_figures([], 0.0, 10.0, 20, 6, 12)
    with pytest.raises(MapError):
        maps_measure.photon_times(0.0, 0.0, 10)


def test_afterpulses_are_counts_without_a_photon():
    photons = [0.0, 50.0, 100.0]
    assert maps_measure.afterpulses([2.0, 52.0, 102.0], photons) == 0
    assert maps_measure.afterpulses([2.0, 30.0, 52.0, 60.0, 102.0], photons) == 2
    assert maps_measure.afterpulses([2.0, 30.0], photons) == 1


def test_latch_events_count_long_resistive_spells():
    times = [index * 1e-9 for index in range(400)]
    state = [1.0 if 10 <= index < 70 or 100 <= index < 140 or 200 <= index < 320 else 0.0
             for index in range(400)]
    assert maps_measure.latch_events(times, state) == 2
    assert maps_measure.latch_events(times, [0.5] * 400) == 1
    assert maps_measure.latch_events(times, [0.0] * 400) == 0
    with pytest.raises(MapError):
        maps_measure.latch_events(times, state[:-1])


# ---------------------------------------------------------------------------
# Edges and spot choice
# ---------------------------------------------------------------------------

def bias_rows():
    rows = [map_row(code, full=False, counts=0, latched=int(2 <= code <= 4)) for code in range(5)]
    rows += [map_row(code) for code in range(5, 44)]
    rows[4]["counts"] = "3"
    return rows


def test_transitions_find_the_edges_in_either_order():
    rows = bias_rows()
    assert maps_measure.transitions(rows, "bias", "full") == [(4, 5, False, True)]
    assert maps_measure.transitions(rows[::-1], "bias", "full") == [(4, 5, False, True)]
    assert maps_measure.transitions(rows, "bias", "latched") == [(1, 2, False, True),
                                                                 (4, 5, True, False)]
    assert maps_measure.codes_with(rows[::-1], "bias", "latched") == [2, 3, 4]


def test_transitions_skip_failed_points_and_reject_repeats():
    rows = bias_rows()
    rows[5]["status"] = "error: vvp exited with 1"
    assert maps_measure.transitions(rows, "bias", "full") == [(4, 6, False, True)]
    with pytest.raises(MapError):
        maps_measure.transitions(rows + [map_row(7)], "bias", "full")


def test_spots_sit_on_both_sides_of_the_counting_edge():
    maps = {"quench": [], "holdoff": []}
    for order in (1, -1):
        maps["bias"] = bias_rows()[::order]
        spots = maps_spot.choose(maps, "tt_1v20_27c", typical=True)
        chosen = {(spot["map"], spot["bias"], spot["quench"], spot["holdoff"], spot["period_ns"])
                  for spot in spots}
        assert ("bias", 4, 32, 2, 50.0) in chosen
        assert ("bias", 5, 32, 2, 50.0) in chosen
        assert ("bias", 2, 32, 2, 50.0) in chosen
        assert ("holdoff", 20, 32, 0, 50.0) in chosen
        assert len(spots) == 7 == len({spot["spot"] for spot in spots})
    assert len(maps_spot.choose(maps, "ss_1v08_m40c", typical=False)) == 5


def test_agreement_needs_equal_counts_and_latch_flags():
    row = {"model_status": "ok", "transistor_status": "ok", "model_counts": "10",
           "transistor_counts": "10", "model_latched": "0", "model_latch_events": "0",
           "transistor_latched": "0", "transistor_latch_events": "0"}
    assert maps_spot.agreement(row) == "yes"
    assert maps_spot.agreement(dict(row, transistor_counts="9")) == "no"
    assert maps_spot.agreement(dict(row, model_counts="9")) == "no"
    assert maps_spot.agreement(dict(row, transistor_latch_events="1")) == "no"
    assert maps_spot.agreement(dict(row, model_latched="1")) == "no"
    assert maps_spot.agreement(dict(row, transistor_status="error: ngspice")) == "failed"


# ---------------------------------------------------------------------------
# Transistor record
# ---------------------------------------------------------------------------

def spot_table(extra_count=False, held=False):
    step = 0.1e-9
    times = [index * step for index in range(3000)]
    photons = [50e-9, 100e-9, 150e-9]
    counts = [photon + 2e-9 for photon in photons] + ([170e-9] if extra_count else [])

    def pulse(starts, width, high):
        return [high if any(start <= time < start + width for start in starts) else 0.0
                for time in times]

    state = [1.0 if held and time > 150e-9 else 0.0 for time in times]
    return {
        "time": times, "trig": pulse(photons, 0.2e-9, 1.0), "count": pulse(counts, 5e-9, 1.2),
        "vdd": [1.2] * len(times), "rdy": [1.2] * len(times), "h": state,
        "wire": [1e-6 if held and time > 150e-9 else 10e-6 for time in times],
        "snspd": [0.0] * len(times), "vamp": [0.35] * len(times),
        "blank": pulse([photon + 20e-9 for photon in photons], 8e-9, 1.2),
        "nominal": [10e-6] * len(times),
    }


def test_spot_record_gives_counts_afterpulses_and_latch():
    clean = maps_spot.measure(spot_table())
    assert clean["transistor_counts"] == 3
    assert clean["transistor_afterpulses"] == 0
    assert clean["transistor_latched"] == 0 and clean["transistor_latch_events"] == 0
    dirty = maps_spot.measure(spot_table(extra_count=True, held=True))
    assert dirty["transistor_counts"] == 4
    assert dirty["transistor_afterpulses"] == 1
    assert dirty["transistor_latched"] == 1 and dirty["transistor_latch_events"] == 1


def test_spot_deck_carries_the_codes_and_the_train():
    spot = {"bias": 4, "quench": 127, "holdoff": 0, "miller": 1, "period_ns": "30.0"}
    deck = maps_spot.render((ROOT / "bench" / "maps" / "train.spice").read_text(),
                            "/corner/header.spice", "/corner/cells.spice", spot)
    assert "@" not in deck
    assert ".param bias=4 quench=127 holdoff=0 miller=1" in deck
    assert "pulse(0 1 100n 20p 20p 60p 30n 10)" in deck
    assert ".csparam tstop=475n" in deck
    assert deck.splitlines()[0].startswith("maps spot check")


def test_spot_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert maps_spot.bench() == 1


def test_spot_record_that_did_not_start_ready_fails():
    table = spot_table()
    table["rdy"] = [0.0] * len(table["time"])
    with pytest.raises(MapError):
        maps_spot.measure(table)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def test_csv_starts_with_its_generator(tmp_path):
    path = tmp_path / "map.csv"
    rate_maps.write_csv(str(path), [{"a": 1, "b": "error: x, y"}], ("a", "b"), "python3 gen.py")
    text = path.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("# generated by python3 gen.py")
    assert "\r" not in text
    assert rate_maps.read_csv(str(path)) == [{"a": "1", "b": "error: x, y"}]
    path.write_text("# generated\na,b\n")
    with pytest.raises(rate_maps.RunError):
        rate_maps.read_csv(str(path))


def test_a_missing_or_foreign_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rate_maps, "WORK", str(tmp_path))
    with pytest.raises(rate_maps.RunError):
        rate_maps.map_parameters("tt_1v20_27c", 0.005)
    source = tmp_path / "tt_1v20_27c" / "spec" / "model" / "tt_1v20_27c" / "nwr_params.txt"
    source.parent.mkdir(parents=True)
    source.write_text("lk_nh 50\n")
    with pytest.raises(rate_maps.RunError):
        rate_maps.map_parameters("tt_1v20_27c", 0.005)
    source.write_text("# header\nvdd_v 1.2\nstep_ns 0.002\n")
    written = Path(rate_maps.map_parameters("tt_1v20_27c", 0.005)).read_text().split("\n")
    assert "step_ns 0.005" in written and "step_ns 0.002" not in written


# ---------------------------------------------------------------------------
# Model through the map testbench
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def map_model(tmp_path_factory):
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("iverilog and vvp are needed for the map testbench")
    target = tmp_path_factory.mktemp("map") / "nwr_map.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(target),
                    str(ROOT / "model" / "nwr_model.sv"),
                    str(ROOT / "model" / "nwr_map_tb.sv")], check=True)
    return str(target)


def run_model(vvp, *arguments):
    result = subprocess.run(["vvp", "-n", vvp, "+photons=3", "+first_ns=20", *arguments],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_map_testbench_counts_every_photon_at_nominal_codes(map_model):
    code, text = run_model(map_model, "+period_ns=50")
    figures, counts = maps_measure.parse_run(text)
    assert code == 0
    assert figures["photons"] == 3 and len(counts) == 3
    assert figures["latched"] == 0
    assert all(1.0 < count - photon < 3.0 for count, photon in zip(counts, [20.0, 70.0, 120.0]))


def test_map_testbench_counts_nothing_without_bias(map_model):
    figures, counts = maps_measure.parse_run(run_model(map_model, "+bias=0")[1])
    assert counts == [] and figures["latched"] == 0


def test_map_testbench_rejects_a_code_out_of_range(map_model):
    code, text = run_model(map_model, "+holdoff=9")
    assert code != 0
    with pytest.raises(MapError):
        maps_measure.parse_run(text)
