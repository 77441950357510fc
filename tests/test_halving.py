import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import halving  # noqa: E402

OPTIONS = "reltol=1e-4 vntol=1e-9 abstol=1e-15 chgtol=1e-16 gmin=1e-18 method=gear"


def test_halve_option_known_answer():
    halved, value = halving.halve_option(OPTIONS, "abstol")
    assert value == 1e-15
    assert "abstol=5e-16" in halved
    assert "reltol=1e-4" in halved and "chgtol=1e-16" in halved and "vntol=1e-9" in halved


def test_halve_option_does_not_touch_a_longer_name():
    halved, _ = halving.halve_option("xreltol=3 reltol=1e-3", "reltol")
    assert halved == "xreltol=3 reltol=0.0005"


def test_halve_option_missing_or_repeated_fails():
    with pytest.raises(halving.HalvingError):
        halving.halve_option("reltol=1e-4 gmin=1e-18", "chgtol")
    with pytest.raises(halving.HalvingError):
        halving.halve_option("reltol=1e-4 reltol=1e-3", "reltol")


def test_step_limit_from_parameter():
    deck = "title\n.param tmax=10m\n.csparam tmax={tmax}\n.control\ntran 1m 31 0 $&tmax\n.endc\n"
    text, value = halving.halve_step_limit(deck)
    assert value == pytest.approx(10e-3)
    assert ".param tmax=0.005\n" in text
    assert "tran 1m 31 0 $&tmax" in text


def test_step_limit_from_transient_lines():
    deck = "title\n.control\ntran 2u 300m 0 20u\nmeas x\ntran 2u 300m 0 20u\n.endc\n"
    text, value = halving.halve_step_limit(deck)
    assert value == pytest.approx(20e-6)
    assert text.count("tran 2u 300m 0 1e-05") == 2


def test_step_limit_absent_or_unequal():
    assert halving.halve_step_limit("title\n.control\nac dec 40 1m 1k\n.endc\n") is None
    with pytest.raises(halving.HalvingError):
        halving.halve_step_limit("t\ntran 1u 1m 0 1u\ntran 1u 1m 0 2u\n")
    with pytest.raises(halving.HalvingError):
        halving.halve_step_limit("t\n.param tmax=1m\n.param tmax=2m\n")
    with pytest.raises(halving.HalvingError):
        halving.halve_step_limit("t\n.param tmax=fast\n")


def test_spice_numbers():
    assert halving.spice_number("20u") == pytest.approx(20e-6)
    assert halving.spice_number("2meg") == pytest.approx(2e6)
    assert halving.spice_number("1.5m") == pytest.approx(1.5e-3)
    assert halving.spice_number("3") == 3


def test_parse_figures_known_answer():
    output = "cal tt: offset_after_mv=0.0331, final_code=66, cal_time_s=25.8\nNot a sign-off.\n"
    assert halving.parse_figures(output, "cal", "tt") == {
        "offset_after_mv": 0.0331, "final_code": 66.0, "cal_time_s": 25.8}


def test_parse_figures_error_line_fails():
    output = "cal tt: ngspice: Error: 2.98725e+262 out of range for ^; see build/x/run.log\n"
    with pytest.raises(halving.HalvingError):
        halving.parse_figures(output, "cal", "tt")


def test_parse_figures_missing_garbled_or_repeated_fails():
    with pytest.raises(halving.HalvingError):
        halving.parse_figures("Not a sign-off.\n", "cal", "tt")
    with pytest.raises(halving.HalvingError):
        halving.parse_figures("cal tt: offset_after_mv=0.03x\n", "cal", "tt")
    with pytest.raises(halving.HalvingError):
        halving.parse_figures("cal tt: a=1\ncal tt: a=2\n", "cal", "tt")
    with pytest.raises(halving.HalvingError):
        halving.parse_figures("cal tt: a=nan\n", "cal", "tt")


def test_margin_takes_the_nearer_limit_in_both_orders():
    rows = [{"min": 0.4}, {"max": 2.5}]
    assert halving.margin(0.87, rows) == pytest.approx(0.47)
    assert halving.margin(0.87, rows[::-1]) == pytest.approx(0.47)
    assert halving.margin(2.0, rows) == pytest.approx(0.5)
    assert halving.margin(2.0, rows[::-1]) == pytest.approx(0.5)


def test_margin_stretch_row_is_the_tighter_one():
    rows = [{"max": 3}, {"max": 1, "stretch": True}]
    assert halving.margin(0.2, rows) == pytest.approx(0.8)
    assert halving.margin(0.2, rows[::-1]) == pytest.approx(0.8)


def test_judge_a_tenth_of_margin():
    rows = [{"max": 3}]
    assert halving.judge(0.5, 0.7, rows)[2] == "holds"
    assert halving.judge(0.5, 0.8, rows)[2] == "moves"
    assert halving.judge(0.5, 0.2, rows)[2] == "moves"
    move, tenth, _ = halving.judge(0.5, 0.7, rows)
    assert move == pytest.approx(0.2) and tenth == pytest.approx(0.25)


def test_judge_limit_missed_and_no_limit():
    assert halving.judge(3.5, 3.5, [{"max": 3}])[2] == "limit missed"
    assert halving.judge(66, 70, [])[2] == "no limit"


def test_config_text_replaces_options_and_deck():
    text = 'include = "signoff/x.limits.toml"\n[spice]\noptions = "reltol=1e-4"\n[[bench]]\nname = "cal"\ndeck = "benches/cal.sp"\n'
    changed = halving.config_text(text, "reltol=5e-05", {"benches/cal.sp": "build/halving/cal/cal.sp"})
    assert 'options = "reltol=5e-05"' in changed
    assert 'deck = "build/halving/cal/cal.sp"' in changed
    assert 'include = "signoff/x.limits.toml"' in changed
    with pytest.raises(halving.HalvingError):
        halving.config_text(text, None, {"benches/track.sp": "x.sp"})
    with pytest.raises(halving.HalvingError):
        halving.config_text("[spice]\n", "reltol=1")


def test_out_folder_of_signoff_is_refused():
    with pytest.raises(halving.HalvingError):
        halving.main(["--out", "build/signoff/residual_monitor", "cal"])


def test_deck_option_known_answer():
    deck = "title\n.option reltol=1e-5 abstol=2.5e-16\n.control\ntran 1u 1m\n.endc\n"
    text, value = halving.halve_deck_option(deck, "reltol")
    assert value == 1e-5
    assert ".option reltol=5e-06 abstol=2.5e-16\n" in text
    text, value = halving.halve_deck_option(deck, "abstol")
    assert value == 2.5e-16 and "abstol=1.25e-16" in text


def test_deck_option_absent_or_repeated():
    assert halving.halve_deck_option("title\n* reltol=1e-5 in a comment\n.end\n", "reltol") is None
    assert halving.halve_deck_option("title\n.option xreltol=3\n", "reltol") is None
    with pytest.raises(halving.HalvingError):
        halving.halve_deck_option("t\n.option reltol=1e-5\n.options reltol=1e-6\n", "reltol")


def test_variants_halve_the_deck_option_where_the_deck_sets_it():
    config = {"spice": {"options": "reltol=1e-4 abstol=1e-15 chgtol=1e-16"}}
    decks = {"bench": "t\n.option reltol=1e-5\n.control\ntran 1u 1m 0 2u\n.endc\n"}
    labels = [label for label, _ in halving.variants(config, decks, "bench")]
    assert labels == ["deck reltol 1e-05 to 5e-06", "abstol 1e-15 to 5e-16", "chgtol 1e-16 to 5e-17",
                      "step limit 2e-06 to 1e-06 s"]


def test_step_limit_is_not_read_from_the_next_line():
    deck = "title\n.control\ntran 1u $&stop\n\n* static current in the hold phase\n.endc\n"
    assert halving.halve_step_limit(deck) is None


def test_judge_a_figure_on_its_limit():
    rows = [{"max": 0}]
    assert halving.judge(0, 0, rows)[2] == "holds"
    assert halving.judge(0, 1, rows)[2] == "moves"
    assert halving.judge(1, 1, rows)[2] == "limit missed"


def test_start_doubled_known_answer():
    deck = "t\n.control\noptran 0 0 0 20m 2 0\ntran 1m 3\n.endc\n"
    text, value = halving.double_start(deck)
    assert value == pytest.approx(2)
    assert "optran 0 0 0 20m 4 0\n" in text
    assert "tran 1m 3\n" in text


def test_start_absent_or_unequal():
    assert halving.double_start("t\n.control\ntran 1m 3\n.endc\n") is None
    with pytest.raises(halving.HalvingError):
        halving.double_start("t\noptran 0 0 0 1m 0.5 0\noptran 0 0 0 1m 1 0\n")


def test_includes_written_out(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "start.inc").write_text(".control\noptran 0 0 0 1m 0.5 0\n.endc\n")
    deck = "t\n.include $ROOT/cells/x.sp\n.include $ROOT/benches/start.inc\n.end\n"
    text = halving.inline_includes(deck, str(tmp_path))
    assert ".include $ROOT/cells/x.sp\n" in text
    assert "optran 0 0 0 1m 0.5 0\n.endc\n.end\n" in text
    assert halving.double_start(text)[1] == pytest.approx(0.5)
    with pytest.raises(halving.HalvingError):
        halving.inline_includes("t\n.include $ROOT/benches/missing.inc\n", str(tmp_path))
