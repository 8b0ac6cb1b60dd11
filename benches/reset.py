"""reset bench: the sequencer's reset test in Icarus Verilog.

Run: python3 benches/reset.py FOLDER
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tb" / "reset_tb.sv"
SOURCES = (ROOT / "rtl" / "sar_channel.sv", ROOT / "rtl" / "sequencer.sv")
FIGURES = ("unknown_outputs", "early_valid", "missing_first_words", "samples", "words")

# The testbench stops itself after a fixed number of cycles and takes well under a second.
# The timeout only catches a simulator that hangs.
TIMEOUT = 300

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def call(command, folder, log_name):
    log = folder / log_name
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"{command[0]} could not finish: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout + done.stderr


def parse(text, log):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise RuntimeError(f"{log} prints {name} twice")
        try:
            figures[name] = int(value)
        except ValueError:
            try:
                figures[name] = float(value)
            except ValueError:
                raise RuntimeError(f"{log}: {name} = {value} is no number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"{log} has no {', '.join(missing)}")
    return figures


def run(work_folder, sources=SOURCES):
    """Compile and run the reset test on the given RTL files; the figures by name."""
    folder = Path(work_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (TESTBENCH, *sources):
        if not Path(path).is_file():
            raise RuntimeError(f"{path} is missing")
    compiled = folder / "reset_tb.vvp"
    compiled.unlink(missing_ok=True)
    call(["iverilog", "-g2012", "-s", "reset_tb", "-o", compiled, TESTBENCH, *sources], folder, "compile.log")
    text = call(["vvp", "-n", compiled], folder, "run.log")

    # vvp exits with 0 after $error, so the log is read for errors as well
    log = folder / "run.log"
    for line in text.splitlines():
        if re.match(r"^(ERROR|FATAL|VVP error)|: error:|internal error", line):
            raise RuntimeError(f"{log}: {line}")
    if "$finish called" not in text:
        raise RuntimeError(f"{log}: the testbench did not reach its end")
    figures = parse(text, log)
    if figures["samples"] == 0 or figures["words"] == 0:
        raise RuntimeError(f"{log}: the testbench checked {figures['samples']} samples and {figures['words']} words")
    return figures


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 benches/reset.py FOLDER")
    for name, value in run(argv[1]).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RuntimeError as error:
        print(f"reset failed: {error}", file=sys.stderr)
        sys.exit(1)
