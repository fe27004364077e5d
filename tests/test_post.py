import numpy as np
import pytest

from quillo import post
from quillo.waveform import MeasurementError

FALLS = 50e-9 + 100e-9 * np.arange(post.EDGE_CONVERSIONS)


def edges(phi1e_delay, sampling_delays):
    found = {"clk": FALLS, "phi1e": FALLS + phi1e_delay}
    for i, delay in enumerate(sampling_delays):
        found[f"smp{i}"] = FALLS + delay
    return found


def write_edges(path, falls_at, vddd=1.8, step=20e-12):
    """A wrdata file whose edges pass vddd/2 falling 50 ps before the given times."""
    time = np.arange(0, FALLS[-1] + 60e-9, step)
    columns = []
    for name in post.EDGES:
        wave = np.full(time.shape, vddd)
        for fall in falls_at[name]:
            wave = np.minimum(wave, vddd * np.clip(np.abs(time - fall) / 100e-12, 0, 1))
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def test_sampling_shift_finds_a_known_shift_and_keeps_phi1e_apart():
    delays = [1.80e-9] * 6
    undisturbed = {name: falls[post.EDGE_SETTLING:] for name, falls in edges(1.5e-9, delays).items()}
    moved = [1.80e-9] * 6
    moved[4] = 1.80e-9 + 21e-12
    disturbed = {name: falls[post.EDGE_SETTLING:] for name, falls in edges(1.5e-9 - 3e-12, moved).items()}
    shift, mdac_shift = post.sampling_shift(disturbed, undisturbed)
    assert shift == pytest.approx(21e-12, abs=1e-15)
    assert mdac_shift == pytest.approx(3e-12, abs=1e-15)


def test_sampling_shift_picks_the_worst_edge_in_both_orders():
    base = {name: falls[post.EDGE_SETTLING:] for name, falls in edges(1.5e-9, [1.8e-9] * 6).items()}
    for moved in ([1.8e-9 - 9e-12, 1.8e-9 + 4e-12] + [1.8e-9] * 4, [1.8e-9 + 4e-12, 1.8e-9 - 9e-12] + [1.8e-9] * 4):
        disturbed = {name: falls[post.EDGE_SETTLING:] for name, falls in edges(1.5e-9, moved).items()}
        assert post.sampling_shift(disturbed, base)[0] == pytest.approx(9e-12, abs=1e-15)


def test_edge_falls_reads_edges_after_the_settling_falls(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_edges(tmp_path / "edges.txt", edges(1.5e-9, [1.8e-9 + 2e-12 * i for i in range(6)]))
    found = post.edge_falls("edges.txt", 1.8)
    assert found["smp5"].size == post.EDGE_CONVERSIONS - post.EDGE_SETTLING
    assert np.allclose(found["smp5"] - found["clk"], 1.81e-9, atol=0.5e-12)
    assert np.allclose(found["phi1e"] - found["clk"], 1.5e-9, atol=0.5e-12)


def test_edge_falls_fails_on_a_missing_edge_or_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    falls = edges(1.5e-9, [1.8e-9] * 6)
    falls["smp2"] = falls["smp2"][:-1]
    write_edges(tmp_path / "edges.txt", falls)
    with pytest.raises(MeasurementError):
        post.edge_falls("edges.txt", 1.8)
    with pytest.raises(MeasurementError):
        post.edge_falls("absent.txt", 1.8)


def test_floor_share_is_the_floor_over_the_margin(capsys):
    post.print_floor_share("share", 2e-12, 17e-12, 25e-12)
    assert capsys.readouterr().out.strip() == "share = 0.2500"
    post.print_floor_share("share", 2e-12, 25e-12, 25e-12)
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no margin" in captured.err


def test_spec_limit_reads_the_locked_row_and_fails_when_absent(tmp_path):
    assert post.spec_limit("digital_ripple", "max") == 25
    assert post.spec_limit("delay_range", "min") == 800
    with pytest.raises(MeasurementError):
        post.spec_limit("digital_ripple", "min")
    with pytest.raises(MeasurementError):
        post.spec_limit("nokit_row", "max")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(MeasurementError):
        post.spec_limit("digital_ripple", "max", path=str(garbled))
    with pytest.raises(MeasurementError):
        post.spec_limit("digital_ripple", "max", path=str(tmp_path / "absent.toml"))


def ripple_runs(sine_change, dc_levels):
    """Input-referred residues of the three vdda_ripple runs: the sine's with and without ripple, and the dc run."""
    without = np.full(post.SINE_RUN, 0.3)
    without[post.SINE_CASE] = 1e-3 * np.sin(np.arange(5))
    with_ripple = without.copy()
    with_ripple[post.SINE_CASE] += sine_change
    dc = np.full(post.DC_RUN, -0.1)
    dc[post.DC_SETTLING:] = np.concatenate(dc_levels)
    return with_ripple, without, dc


def test_ripple_figures_read_each_case_against_its_own_reference():
    sine = np.array([0, 40e-6, -20e-6, 0, 10e-6])
    dc = [np.full(5, -0.2) + np.array([0, 5e-6, 0, 0, 0]), np.full(5, 0.01), np.full(5, 0.2) + np.array([0, 0, -7e-6, 0, 0])]
    figures = post.ripple_figures(*ripple_runs(sine, dc))
    # the sine's own movement and the settling conversions, far from the cases' levels, are left out
    assert figures["sine"] == pytest.approx(60e-6, abs=1e-12)
    assert figures["dc_low"] == pytest.approx(5e-6, abs=1e-12)
    assert figures["dc_mid"] == pytest.approx(0.0, abs=1e-12)
    assert figures["dc_high"] == pytest.approx(7e-6, abs=1e-12)


def test_ripple_figures_pick_the_worst_case_in_both_orders():
    quiet = np.zeros(5)
    for loud, calm in ((30e-6, 10e-6), (10e-6, 30e-6)):
        dc = [np.array([0, loud, 0, 0, 0]), np.zeros(5), np.array([0, 0, calm, 0, 0])]
        name, worst = post.worst_case(post.ripple_figures(*ripple_runs(quiet, dc)))
        assert worst == pytest.approx(30e-6, abs=1e-12)
        assert name == ("dc_low" if loud > calm else "dc_high")
    for loud, calm in ((30e-6, 10e-6), (10e-6, 30e-6)):
        sine = np.array([0, loud, 0, 0, 0])
        dc = [np.array([0, calm, 0, 0, 0]), np.zeros(5), np.zeros(5)]
        name, worst = post.worst_case(post.ripple_figures(*ripple_runs(sine, dc)))
        assert worst == pytest.approx(30e-6, abs=1e-12)
        assert name == ("sine" if loud > calm else "dc_low")


def test_ripple_figures_fail_on_a_short_or_garbled_run():
    with_ripple, without, dc = ripple_runs(np.zeros(5), [np.zeros(5)] * 3)
    with pytest.raises(MeasurementError):
        post.ripple_figures(with_ripple[:-1], without, dc)
    with pytest.raises(MeasurementError):
        post.ripple_figures(with_ripple, without[:-2], dc)
    with pytest.raises(MeasurementError):
        post.ripple_figures(with_ripple, without, dc[:-1])
    without[4] = np.nan
    with pytest.raises(MeasurementError):
        post.ripple_figures(with_ripple, without, dc)


def test_a_seed_marks_a_mismatch_sample(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert post.at_corner()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert post.at_corner()
    monkeypatch.setenv("SIGNOFF_SEED", "5")
    assert not post.at_corner()
