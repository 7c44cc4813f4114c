import pytest

from conftest import ROOT, load_script
from roltile.model.transfer import ModelError
from roltile.spice import SpiceError


@pytest.fixture(scope="module")
def study():
    return load_script(ROOT / "studies/extraction/run.py", "extraction_run")


def test_coupling_sums_both_orders(study):
    text = "* x\nC1 top b7 2e-15\nC2 b7 top 1e-15\nC3 vss top 0.5f\nC4 b0 vss 9e-15\nX1 top b0 m\n"
    assert study.coupling(text) == pytest.approx({"b7": 3.0, "vss": 0.5})
    assert study.coupling(text, "b0") == pytest.approx({"vss": 9.0})


def test_coupling_garbled_or_missing_fails(study):
    with pytest.raises(SpiceError, match="line 2"):
        study.coupling("* x\nC1 top b7 2e-15 extra\n")
    with pytest.raises(SpiceError, match="not a capacitance"):
        study.coupling("C1 top b7 2p\n")
    with pytest.raises(SpiceError, match="no capacitor on top"):
        study.coupling("C1 b1 b7 2e-15\n")


def test_settle_takes_the_last_time_outside_half_an_lsb(study, tmp_path):
    rows = [(0.0, 0.0), (13e-9, 1.4), (15e-9, 1.48), (20e-9, 1.49), (40e-9, 1.49)]
    (tmp_path / "top.txt").write_text("\n".join(f"{t:.6e} {v:.6e}" for t, v in rows))
    final, settle_ns = study.settle(tmp_path)
    assert final == pytest.approx(1.49)
    assert settle_ns == pytest.approx(15.0 - study.EDGE_NS)


def test_settle_short_run_fails(study, tmp_path):
    (tmp_path / "top.txt").write_text("0 0\n1e-8 1.0\n")
    with pytest.raises(SpiceError, match="did not reach"):
        study.settle(tmp_path)


@pytest.fixture(scope="module")
def writers(study):
    return study.bench_decks()


def test_sampling_deck_holds_the_runs_of_its_level_alone(study, writers):
    deck, runs = study.sampling_deck(writers.reset, 1.7)
    lines = deck.splitlines()
    assert runs == [("up0", 1.7, 0.0), ("down0", 1.7, 3.0)]
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["Xup0", "Xdown0"]
    assert [line for line in lines if line.startswith("Vlevel")] == ["Vlevel0 level0 0 1.7"]
    assert [line for line in lines if line.startswith(".ic")] == [".ic v(up0)=0 v(down0)=3"]
    assert [line.split()[2] for line in lines if line.startswith("meas")] == [
        "up0_last", "down0_last", "up0_high", "up0_low", "down0_high", "down0_low", "up0_held", "down0_held", "vdd_v"]
    assert "let peaks = vector(2)" in lines


def test_sampling_deck_at_a_rail_holds_its_one_run(study, writers):
    deck, runs = study.sampling_deck(writers.reset, 3.0)
    assert runs == [("up0", 3.0, 0.0)]
    assert [line.split()[0] for line in deck.splitlines() if line.startswith("X")] == ["Xup0"]
    assert ".ic v(up0)=0" in deck.splitlines()


def test_sampling_deck_is_the_bench_s_own_lines_for_its_level(study, writers):
    # every array line of the one-level deck stands in the whole bench, renamed from index 9 to 0
    whole = writers.reset(8).splitlines()
    deck, _ = study.sampling_deck(writers.reset, 1.7)
    for line in deck.splitlines():
        if line.startswith(("Xup", "Xdown", "meas tran up", "meas tran down")):
            assert line.replace("up0", "up9").replace("down0", "down9").replace("level0", "level9") in whole


def test_trial_deck_holds_only_the_sampled_array(study, writers):
    lines = study.trial_deck(writers.settling).splitlines()
    assert lines[2] == "* high samples 3 V at code 128, then codes 128 to 64 to 32"
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["Xhigh"]
    assert "wrdata top.txt v(top_high)" in lines
    assert [line.split()[2] for line in lines if line.startswith("meas")] == ["vdd_v", "q_high_1", "q_high_2"]
    assert "let peaks = vector(1)" in lines and "let peaks[0] = vecmax(v(top_high))" in lines
    assert not any("step" in line.split() or "low" in line.split() for line in lines if line.startswith("X"))


BAND = "up9_high = 1.7\nup9_low = 1.69415\ndown9_high = 1.70585\ndown9_low = 1.7\n"


def test_sampling_times_from_the_rst_edge(study):
    runs = [("up9", 1.7, 0.0), ("down9", 1.7, 3.0)]
    times = study.sampling("up9_last            =  2.050000e-08\ndown9_last = 5.0e-08\n" + BAND, runs)
    assert times == pytest.approx({"up9": 19.45, "down9": 48.95})


def test_sampling_garbled_missing_outside_the_gate_or_out_of_band_fails(study):
    runs = [("up9", 1.7, 0.0), ("down9", 1.7, 3.0)]
    with pytest.raises(SpiceError, match="not a number"):
        study.sampling("up9_last = 2.0e-08x\ndown9_last = 5.0e-08\n" + BAND, runs)
    with pytest.raises(SpiceError, match="down9_last: not printed"):
        study.sampling("up9_last = 2.0e-08\n" + BAND, runs)
    with pytest.raises(study.StudyError, match="outside the time"):
        study.sampling("up9_last = 2.0e-08\ndown9_last = 1.0001e-07\n" + BAND, runs)
    with pytest.raises(study.StudyError, match="outside the time"):
        study.sampling("up9_last = 1.05e-09\ndown9_last = 5.0e-08\n" + BAND, runs)
    with pytest.raises(study.StudyError, match="up9: the top plate leaves"):
        study.sampling("up9_last = 2.0e-08\ndown9_last = 5.0e-08\n" + BAND.replace("up9_high = 1.7", "up9_high = 1.7059"), runs)
    with pytest.raises(study.StudyError, match="no sampling run"):
        study.sampling("up9_last = 2.0e-08\n", [])


def test_slowest_of_unequal_runs_in_both_orders(study):
    assert study.slowest({"up9": 51.0, "down9": 53.5}) == ("down9", 53.5)
    assert study.slowest({"down9": 53.5, "up9": 51.0}) == ("down9", 53.5)
    assert study.slowest({"up9": 53.5, "down9": 51.0}) == ("up9", 53.5)
    assert study.slowest({"down9": 51.0, "up9": 53.5}) == ("up9", 53.5)


def test_shortfalls_just_past_the_limit(study):
    assert study.shortfalls({"sampling rc": 70.0, "sampling c": 53.5}, 70.0) == []
    assert study.shortfalls({"sampling rc": 70.01, "sampling c": 53.5}, 70.0) == ["sampling rc: 70.01 ns, over the 70 ns limit"]


def test_spec_limit_reads_the_sign_off_row(study, tmp_path):
    assert study.spec_limit("reset_time") == 70.0
    with pytest.raises(study.StudyError, match="not one spec row"):
        study.spec_limit("no_such_row")
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "reset_time"\nmin = 0.0\n')
    with pytest.raises(study.StudyError, match="not one spec row"):
        study.spec_limit("reset_time", config)
    config.write_text('[[spec]]\nname = "reset_time"\nmax = "70"\n')
    with pytest.raises(study.StudyError, match="not one spec row"):
        study.spec_limit("reset_time", config)
    with pytest.raises(study.StudyError, match="limits"):
        study.spec_limit("reset_time", tmp_path / "missing.toml")


def test_trial_missing_or_garbled_waveform_fails(study, tmp_path):
    with pytest.raises(study.StudyError, match="not written"):
        study.trial("q_high_1 = -1e-11\n", tmp_path)
    (tmp_path / "top.txt").write_text("0 3.0\n1e-9 x\n")
    with pytest.raises(ModelError, match="line 2"):
        study.trial("q_high_1 = -1e-11\n", tmp_path)
