from benches import sweep


def run_folder(top, sample, text):
    folder = top / "spec" / "ramp" / f"{sweep.CORNER}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text + "\nTotal elapsed time (seconds) = 12.0\n")
    return folder


def test_page_summarises_and_lists_failed_samples(tmp_path):
    runs = tmp_path / "runs"
    good = run_folder(runs, 1, "")
    (good / "post.log").write_text("skew_ps = 2.0\ngain_mismatch_pct = 0.05\ndelay_spread_ps = 4\n")
    other = run_folder(runs, 2, "")
    (other / "post.log").write_text("skew_ps = -6.0\ngain_mismatch_pct = 0.07\ndelay_spread_ps = 3\n")
    run_folder(runs, 3, "Error: no such vector top_a")
    page = tmp_path / "page.md"
    status = sweep.main(["ramp", "--samples", "4", "--runs", str(runs), "--page", str(page)])
    text = page.read_text()
    assert status == 1
    assert "4 samples, 2 ran, 2 failed" in text
    assert "| skew_ps (ps) | -2 | 5.657 | -6 |" in text
    assert "| 3 | failed | failed | failed |" in text and "| 4 | failed |" in text


def test_missing_figure_fails_the_sample(tmp_path):
    runs = tmp_path / "runs"
    folder = run_folder(runs, 1, "")
    (folder / "post.log").write_text("skew_ps = 2.0\n")
    assert sweep.read_figures(folder, ["skew_ps", "gain_mismatch_pct"]) is None
    assert sweep.read_figures(folder, ["skew_ps"]) == {"skew_ps": 2.0}
