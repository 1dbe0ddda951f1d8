import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_plots as dp
import model_figures as mf

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def model_run(folder):
    os.makedirs(folder)
    shutil.copy(case("datasheet_hits.txt"), os.path.join(folder, "model_hits.txt"))
    shutil.copy(case("datasheet_words.txt"), os.path.join(folder, "model_words.txt"))
    return folder


def values_without_encoder(folder):
    with open(case("datasheet_values.csv")) as values:
        kept = [line for line in values if not line.startswith("encoder_energy,")]
    with open(os.path.join(folder, "values.csv"), "w") as values:
        values.writelines(kept)


def spec_tree(root):
    for corner in dp.CORNERS:
        model_run(os.path.join(root, "model_dnl", f"{corner}_sample_1"))
        os.makedirs(os.path.join(root, "macro", corner))
        shutil.copy(case("datasheet_macro_words.log"), os.path.join(root, "macro", corner, "post.log"))
    os.makedirs(os.path.join(root, "wakeup", "slow"))
    shutil.copy(case("datasheet_wakeup.txt"), os.path.join(root, "wakeup", "slow", "wakeup.txt"))
    shutil.copy(case("datasheet_wakeup_post.log"), os.path.join(root, "wakeup", "slow", "post.log"))
    return root


# EDGE TIME
def test_edge_time_counts_from_the_window_start():
    assert dp.edge_time_ps(1500.0) == pytest.approx(500.0)
    assert dp.edge_time_ps(50.0) == pytest.approx(1950.0)
    assert dp.edge_time_ps(2000.45) == pytest.approx(-0.45)


# MODEL WORDS
def test_words_drop_the_hit_with_no_word_and_keep_the_overflow(tmp_path):
    words = dp.run_words(model_run(str(tmp_path / "run")))
    assert len(words) == 37
    assert all(word["toa"] >= 0 for word in words)
    assert sum(word["overflow"] for word in words) == 1


def test_words_against_other_leads_fail(tmp_path):
    folder = model_run(str(tmp_path / "run"))
    with open(os.path.join(folder, "model_hits.txt")) as hits:
        leads = hits.readlines()
    leads[5] = "1711.000\n"
    with open(os.path.join(folder, "model_hits.txt"), "w") as hits:
        hits.writelines(leads)
    with pytest.raises(mf.MeasureError, match="word 6"):
        dp.run_words(folder)


def test_a_half_empty_word_fails(tmp_path):
    folder = model_run(str(tmp_path / "run"))
    with open(os.path.join(folder, "model_words.txt")) as words:
        lines = words.readlines()
    lines[20] = "-3.000 -1 35 64 -1 0 0\n"
    with open(os.path.join(folder, "model_words.txt"), "w") as words:
        words.writelines(lines)
    with pytest.raises(mf.MeasureError, match="negative code"):
        dp.run_words(folder)


def test_missing_words_fail(tmp_path):
    folder = model_run(str(tmp_path / "run"))
    os.remove(os.path.join(folder, "model_words.txt"))
    with pytest.raises(mf.MeasureError, match="no word record"):
        dp.run_words(folder)


# LINEARITY BY CODE
def test_dnl_and_inl_by_code_from_the_case(tmp_path):
    result = dp.linearity(dp.run_words(model_run(str(tmp_path / "run"))))
    mean = 2000.0 * 32 / 36 / 6
    assert result["mean_bin_ps"] == pytest.approx(mean)
    assert list(result["dnl"]) == [41, 42, 43, 44, 45, 46]
    assert result["dnl"][43] == pytest.approx(0.5)
    assert result["dnl"][44] == pytest.approx(-0.25)
    assert result["dnl"][41] == pytest.approx(5 / (32 / 6) - 1)
    assert result["inl"][43] == pytest.approx(30.0 / mean)
    assert result["inl"][45] == pytest.approx(-20.0 / mean)
    assert result["inl"][44] == pytest.approx(0.0)
    assert result["worst_dnl"] == pytest.approx(0.5)
    assert result["worst_inl"] == pytest.approx(30.0 / mean)


def words_for(counts, errors):
    words = []
    for code, count in counts.items():
        for i in range(count):
            edge = (code - 10) * 100.0 + 5.0 * i
            words.append({"lead_ps": 2000.0 - edge, "toa": code, "cal1": 35, "cal2": 64,
                          "toa_ps": edge + errors.get(code, 0.0), "valid": 1, "overflow": 0})
    return words


@pytest.mark.parametrize("counts", [{10: 5, 11: 20, 12: 10, 13: 10, 14: 5}, {10: 5, 11: 10, 12: 10, 13: 20, 14: 5}])
def test_dnl_by_code_holds_the_wide_bin_in_either_order(counts):
    bins, mean = mf.density(words_for(counts, {}))
    dnl = dp.dnl_by_code(bins, mean)
    wide = max(counts, key=counts.get)
    assert dnl[wide] == pytest.approx(0.5)
    assert sorted(dnl.values())[:2] == pytest.approx([-0.25, -0.25])


@pytest.mark.parametrize("errors", [{11: 40.0, 12: -20.0}, {11: -20.0, 12: 40.0}])
def test_inl_by_code_keeps_each_sign(errors):
    words = words_for({10: 5, 11: 10, 12: 10, 13: 10, 14: 5}, errors)
    bins, mean = mf.density(words)
    inl = dp.inl_by_code(words, bins, mean)
    for code, error in errors.items():
        assert inl[code] == pytest.approx(error / mean)
    assert inl[13] == pytest.approx(0.0)
    assert max(inl.values(), key=abs) == pytest.approx(mf.inl_lsb(words, bins, mean))


# POST SCRIPT FIGURES
def test_figures_are_read_by_name():
    figures = dp.read_figures(case("datasheet_energy_post.log"))
    assert figures["line_hit_pj"] == 127.0
    assert figures["header_hit_pj"] == -0.5


def test_a_garbled_figure_fails():
    with pytest.raises(mf.MeasureError, match="hit2_toa_ps is not a number"):
        dp.read_figures(case("datasheet_macro_garbled.log"))


@pytest.mark.parametrize("text, message", [("hits = 3\nhits = 3\n", "hits printed twice"),
                                            ("hits 3\n", "not a figure: 'hits 3'"),
                                            ("\n", "holds no figure"), ("hits = nan\n", "hits is nan")])
def test_bad_logs_fail(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(mf.MeasureError, match=message):
        dp.read_figures(str(path))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(mf.MeasureError, match="no record"):
        dp.read_figures(str(tmp_path / "post.log"))


# MACRO HITS
def test_hits_take_the_encoder_words_and_skip_the_overflow():
    path = case("datasheet_macro_words.log")
    hits = dp.macro_hits(dp.read_figures(path), path)
    assert [hit["toa_code"] for hit in hits] == [39, 57, 74]
    assert [hit["toa_ps"] for hit in hits] == [33, 1003, 1919]
    assert [hit["lead_ps"] for hit in hits] == [2000.45, 1000.35, 50.36]
    assert {hit["source"] for hit in hits} == {"encoder word"}


def test_hits_without_words_take_the_code_from_the_taps():
    path = case("datasheet_macro_decoded.log")
    hits = dp.macro_hits(dp.read_figures(path), path)
    assert [hit["toa_code"] for hit in hits] == [36, 76]
    assert [hit["toa_ps"] for hit in hits] == [497.5, 1801.0]
    assert {hit["source"] for hit in hits} == {"decoded THERM"}


def test_a_log_without_hits_fails():
    path = case("datasheet_macro_no_hits.log")
    with pytest.raises(mf.MeasureError, match="no hitN_lead_ps"):
        dp.macro_hits(dp.read_figures(path), path)


def test_a_hit_without_its_code_fails():
    figures = {"hit1_lead_ps": 1000.0, "hit1_toa_ps": 1000.0}
    with pytest.raises(mf.MeasureError, match="hit 1"):
        dp.macro_hits(figures, "post.log")


# WAKE-UP
def test_first_code_is_the_release_plus_the_wake_up(tmp_path):
    folder = spec_tree(str(tmp_path / "spec"))
    trace = dp.wakeup_trace(os.path.join(folder, "wakeup", "slow"))
    assert trace["release_s"] == pytest.approx(3e-9)
    assert trace["first_code_s"] == pytest.approx(83e-9)


def test_wake_up_without_its_log_has_no_mark(tmp_path):
    folder = spec_tree(str(tmp_path / "spec"))
    os.remove(os.path.join(folder, "wakeup", "slow", "post.log"))
    trace = dp.wakeup_trace(os.path.join(folder, "wakeup", "slow"))
    assert trace["first_code_s"] is None
    assert "not marked" in trace["note"]


def test_wake_up_without_ready_fails(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text(" time vdd clk pd\n 0 1.62 0 1.62\n 1e-9 1.62 0 0\n")
    with pytest.raises(dp.tdc.MeasureError, match="no column ready"):
        dp.wakeup_trace(str(tmp_path))


# POWER
def test_block_power_is_idle_plus_rate_times_hit():
    path = case("datasheet_energy_post.log")
    powers = dp.block_powers(dp.read_figures(path), path)
    assert powers["line"] == pytest.approx(2.0 + 50.8)
    assert powers["shaper"] == pytest.approx(4.72 + 2.8)
    assert powers["control"] == pytest.approx(1.2 + 0.2)
    assert powers["header"] == pytest.approx(1.0 - 0.2)
    assert powers["encoder"] == pytest.approx(0.0)
    assert dp.hit_power_uw(0.0, 10.0) == pytest.approx(4.0)
    assert dp.hit_power_uw(25.0, 0.0) == pytest.approx(1.0)


def test_blocks_that_miss_the_bench_total_fail():
    path = case("datasheet_energy_post.log")
    figures = dp.read_figures(path)
    figures["power_uw"] /= 2
    with pytest.raises(mf.MeasureError, match="add up"):
        dp.block_powers(figures, path)
    del figures["line_hit_pj"]
    with pytest.raises(mf.MeasureError, match="line_hit_pj"):
        dp.block_powers(figures, path)


# ENCODER ENERGY
def test_encoder_energy_from_the_flow_log(tmp_path):
    os.makedirs(tmp_path / "flow" / "tt")
    shutil.copy(case("datasheet_flow_command.log"), tmp_path / "flow" / "tt" / "command.log")
    values_without_encoder(str(tmp_path))
    energy, source = dp.encoder_energy(str(tmp_path), case("datasheet_config.toml"))
    assert energy == pytest.approx(9.5)
    assert source == os.path.join("flow", "tt", "command.log")


def test_encoder_energy_from_values_comes_first(tmp_path):
    os.makedirs(tmp_path / "flow" / "tt")
    shutil.copy(case("datasheet_flow_command.log"), tmp_path / "flow" / "tt" / "command.log")
    shutil.copy(case("datasheet_values.csv"), tmp_path / "values.csv")
    energy, source = dp.encoder_energy(str(tmp_path), case("datasheet_config.toml"))
    assert (energy, source) == (pytest.approx(10.5), "values.csv")


def test_encoder_energy_absent_is_none(tmp_path):
    shutil.copy(case("datasheet_values.csv"), tmp_path / "values.csv")
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "power"\nfigure = "macro.power_uw"\n')
    assert dp.encoder_energy(str(tmp_path), str(config)) == (None, None)


def test_flow_runs_that_disagree_fail(tmp_path):
    for corner, value in (("slow", "9.5"), ("fast", "19.0")):
        os.makedirs(tmp_path / "flow" / corner)
        (tmp_path / "flow" / corner / "command.log").write_text(f"encoder_energy_pj = {value}\n")
    values_without_encoder(str(tmp_path))
    with pytest.raises(mf.MeasureError, match="runs disagree on encoder_energy_pj"):
        dp.encoder_energy(str(tmp_path), case("datasheet_config.toml"))


def test_garbled_values_fail(tmp_path):
    shutil.copy(case("datasheet_values_garbled.csv"), tmp_path / "values.csv")
    with pytest.raises(mf.MeasureError, match="'ten' is not a number"):
        dp.encoder_energy(str(tmp_path), case("datasheet_config.toml"))


# WHOLE RUN
@pytest.mark.parametrize("missing", ["model_dnl/slow_sample_1/model_words.txt", "macro/fast/post.log",
                                     "wakeup/slow/wakeup.txt"])
def test_a_missing_record_stops_before_any_plot(tmp_path, missing):
    folder = spec_tree(str(tmp_path / "spec"))
    os.remove(os.path.join(folder, missing))
    with pytest.raises((mf.MeasureError, dp.tdc.MeasureError)):
        dp.main([folder, str(tmp_path / "doc")])
    assert not os.path.exists(tmp_path / "doc")


def test_a_missing_energy_record_stops_before_any_plot(tmp_path):
    folder = spec_tree(str(tmp_path / "spec"))
    with pytest.raises(mf.MeasureError, match="no record .*energy/tt/post.log"):
        dp.main([folder, str(tmp_path / "doc"), str(tmp_path / "energy")])
    assert not os.path.exists(tmp_path / "doc")
