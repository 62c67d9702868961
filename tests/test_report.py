"""Tests of the figure report used by make sim and make cal."""

from hatchpump import report


def make_run(root, bench, corner, text, post=None):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)


def test_prints_each_figure(tmp_path, capsys):
    make_run(tmp_path, "converter", "tt", "vout_mean_v = 9.05e-01 from= 1 to= 2\nfsw_hz = 6.4e+06\n")
    assert report.main([str(tmp_path), "converter", "vout_mean_v", "fsw_hz"]) == 0
    out = capsys.readouterr().out
    assert "vout_mean_v = 0.905" in out and "fsw_hz = 6.4e+06" in out


def test_reads_the_post_log(tmp_path, capsys):
    make_run(tmp_path, "startup", "ss", "trim_code = 17\n", post="settle_us = 21.5\n")
    assert report.main([str(tmp_path), "startup", "trim_code", "settle_us"]) == 0
    assert "settle_us = 21.5" in capsys.readouterr().out


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path, "converter", "tt", "vout_mean_v = 9.05e-01\n")
    assert report.main([str(tmp_path), "converter", "vout_mean_v", "fsw_hz"]) == 1


def test_missing_figure_shows_the_deck_error(tmp_path, capsys):
    make_run(tmp_path, "converter", "tt_iload_5u", "fsw_start_hz = 3e4\nerror: this load is too light\n")
    assert report.main([str(tmp_path), "converter", "vout_mean_v"]) == 1
    err = capsys.readouterr().err
    assert "tt_iload_5u: error: this load is too light" in err
    assert "no figure vout_mean_v" in err


def test_deck_errors_only_reads_error_lines():
    text = "start search: VCTRL = 0.7 V\n  Error: measure failed\nvout_mean_v = 0.9\n"
    assert report.deck_errors(text) == ["Error: measure failed"]
    assert report.deck_errors("vout_mean_v = 0.9\n") == []


def test_missing_run_fails(tmp_path):
    assert report.main([str(tmp_path), "converter", "vout_mean_v"]) == 1


def test_plot_fails_without_record(tmp_path):
    from hatchpump import plot

    assert plot.main([str(tmp_path), str(tmp_path / "out.png")]) == 1


def test_first_sample_skips_the_nominal_run(tmp_path, capsys):
    make_run(tmp_path, "startup", "ss", "trim_code = 16\n")
    make_run(tmp_path, "startup", "ss_sample_30002", "trim_code = 18\n")
    make_run(tmp_path, "startup", "ss_sample_30001", "trim_code = 14\n")
    assert report.main([str(tmp_path), "startup", "trim_code", "--first-sample"]) == 0
    out = capsys.readouterr().out
    assert "ss_sample_30001" in out and "trim_code = 14" in out
    assert "trim_code = 16" not in out and "trim_code = 18" not in out


def test_first_sample_fails_without_samples(tmp_path):
    make_run(tmp_path, "startup", "ss", "trim_code = 16\n")
    assert report.main([str(tmp_path), "startup", "trim_code", "--first-sample"]) == 1


def test_reads_a_command_benchs_log(tmp_path, capsys):
    folder = tmp_path / "spec" / "startup" / "tt_sample_10001"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("trim_code = 14\nsettle_us = 24.6\n")
    assert report.main([str(tmp_path), "startup", "trim_code", "settle_us", "--first-sample"]) == 0
    out = capsys.readouterr().out
    assert "trim_code = 14" in out and "settle_us = 24.6" in out
