import subprocess
import sys

import pytest

from benches import reset

CLOCK_NS = 1000 / 240


def patched(folder, name, old, new):
    """Copies of both RTL files in folder, with one change in the named file."""
    folder.mkdir()
    for source in reset.SOURCES:
        text = source.read_text()
        if source.name == name:
            assert text.count(old) == 1, f"{old!r} is not once in {name}"
            text = text.replace(old, new)
        (folder / source.name).write_text(text)
    return [folder / source.name for source in reset.SOURCES]


def test_sequencer_leaves_reset_known(tmp_path):
    figures = reset.run(tmp_path)
    assert figures["unknown_outputs"] == 0
    assert figures["early_valid"] == 0
    assert figures["missing_first_words"] == 0
    # every clock edge of the 613.5 cycles that the test runs
    assert figures["samples"] == 1227
    assert figures["words"] == 47
    # Reset is released 1 ns after a falling edge, and valid rises on the 24th rising edge
    # after that for A and on the 36th for B.
    for index in (1, 2):
        assert figures[f"first_word_a_ns_{index}"] == pytest.approx(23.5 * CLOCK_NS - 1, abs=1e-3)
        assert figures[f"first_word_b_ns_{index}"] == pytest.approx(35.5 * CLOCK_NS - 1, abs=1e-3)
    assert (tmp_path / "compile.log").exists() and (tmp_path / "run.log").exists()


def test_register_without_reset_is_counted(tmp_path):
    sources = patched(tmp_path / "rtl", "sequencer.sv",
                      "      valid   <= 1'b0;\n      channel <= 1'b0;\n", "      valid   <= 1'b0;\n")
    figures = reset.run(tmp_path / "run", sources)
    # channel is unknown from the first sample to A's first word: 20 samples in reset, 46 after
    assert figures["unknown_outputs"] == 66
    assert figures["early_valid"] == 0


def test_dac_lines_without_reset_are_counted(tmp_path):
    sources = patched(tmp_path / "rtl", "sar_channel.sv", "      up         <= '0;\n", "")
    assert reset.run(tmp_path / "run", sources)["unknown_outputs"] > 100


def test_word_before_sampling_is_counted(tmp_path):
    # B's first pass after each reset converts top plates that never tracked
    sources = patched(tmp_path / "rtl", "sar_channel.sv", "word_ready <= sampled;", "word_ready <= 1'b1;")
    figures = reset.run(tmp_path / "run", sources)
    assert figures["early_valid"] == 2
    assert figures["unknown_outputs"] == 0


def test_broken_or_missing_rtl_fails(tmp_path):
    sources = patched(tmp_path / "rtl", "sequencer.sv", "endmodule", "")
    with pytest.raises(RuntimeError, match="iverilog"):
        reset.run(tmp_path / "broken", sources)
    with pytest.raises(RuntimeError, match="missing"):
        reset.run(tmp_path / "absent", [tmp_path / "none.sv"])


def test_unparsed_figures_fail(tmp_path):
    with pytest.raises(RuntimeError, match="no early_valid"):
        reset.parse("unknown_outputs = 0\nsamples = 4\nwords = 1\nmissing_first_words = 0\n", "log")
    with pytest.raises(RuntimeError, match="no number"):
        reset.parse("unknown_outputs = x\n", "log")
    with pytest.raises(RuntimeError, match="twice"):
        reset.parse("early_valid = 0\nearly_valid = 1\n", "log")


def test_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(reset.ROOT / "benches" / "reset.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "unknown_outputs = 0" in done.stdout.splitlines()
    assert "early_valid = 0" in done.stdout.splitlines()
