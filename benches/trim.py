"""trim bench: the tester's offset search on the whole converter, then the trimmed offset.

The search runs as a tester would run it once, at 1.2 V and 27 C, on this corner's
process and mismatch: one continuous ngspice session in which the input moves between
conversions. The trim codes round the difference of the two offsets, and the logic
subtracts them from the words, so at 1.2 V and 27 C the trimmed offset is the searched
offset less the codes. Where the corner's supply or temperature differ, a confirming
session with the codes on the offset pins repeats the search there, starting at the step
that the search and the codes put there. A mismatch sample is confirmed at both ends of the
operating range instead, so that its offset drift after the trim counts. offset_lsb is the
worst of the sessions.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import whole  # noqa: E402
from measure import search  # noqa: E402

CLOCK = 1 / 240e6
READ_AFTER = 1e-9            # after the edge that marks a word valid
MAX_CONVERSIONS = 12         # per channel and session
TEST_VDD, TEST_TEMP = search.SEARCH_VDD, search.SEARCH_TEMP

# a mismatch sample's trim is checked at both ends of the operating range
SAMPLE_CONDITIONS = ((1.08, -40), (1.32, 105))

# The confirming sessions of a mismatch sample run one after another, and side by side only
# where whole.run_all finds cores that signoff's pool leaves free.


class Session:
    """One ngspice process in pipe mode, stopped after each word to move the input."""

    def __init__(self, folder, body, started=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(whole.deck("* trim session", body))
        self.log = open(folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if started:
            started()
        self.started = False

    def command(self, line):
        self.process.stdin.write(f"{line}\necho @@done@@\n")
        self.process.stdin.flush()
        text = []
        while True:
            answer = self.process.stdout.readline()
            if not answer:
                raise whole.SimulationError(f"ngspice ended during '{line}'")
            if answer.strip() == "@@done@@":
                break
            text.append(answer)
        text = "".join(text)
        self.log.write(text)
        self.log.flush()
        whole.check(text, f"'{line}'")
        return text

    def run_to(self, time):
        self.command("delete all")
        self.command(f"stop when time > {time:.6e}")
        self.command("resume" if self.started else f"tran 20p {(24 * MAX_CONVERSIONS + 40) * CLOCK:.4e} 0 {whole.MAX_STEP}")
        self.started = True

    def word(self, vdd):
        """The output register's channel and word at the present time."""
        names = ["qvalid", "qchannel"] + [f"q{bit}" for bit in range(9, -1, -1)]
        text = self.command("print " + " ".join(f"{name}[length({name})-1]" for name in names))
        values = {}
        for line in text.split("\n"):
            if "=" in line and "[" in line:
                name, value = line.split("[", 1)[0].strip(), float(line.split("=")[1])
                values[name] = value > vdd / 2
        if set(values) != set(names):
            raise whole.SimulationError(f"could not read the output register: {text.strip()[:200]}")
        if not values["qvalid"]:
            raise whole.SimulationError("no valid word where one was due")
        word = sum(values[f"q{bit}"] << bit for bit in range(10))
        return int(values["qchannel"]), word

    def set_input(self, volts):
        self.command(f"alter vdiff_src dc={volts:.7e}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def body(off_a, off_b, vdd, temp):
    lines = [whole.offset_sources(off_a, off_b),
             f".param vdd = {vdd}",
             f".temp {temp}",
             "vdiff_src diff 0 0",
             "binp_src inp_src 0 v={vcm} + v(diff)/2",
             "binn_src inn_src 0 v={vcm} - v(diff)/2",
             ".save v(qvalid) v(qchannel) " + " ".join(f"v(q{bit})" for bit in range(9, -1, -1)),
             ".control",
             "set num_threads=1",
             ".endc"]
    return "\n".join(lines)


def search_both(folder, lsb, vdd, deck_body, expected=(None, None), started=None):
    """Both channels' searches in one session. A channel's word leaves on the edge that
    starts its next track, and the other channel tracks twelve counts later, so the input
    is moved for a channel as soon as its word is read. expected holds each channel's
    step where it is known beforehand."""
    finders = {channel: search.StepSearch(lsb, max_conversions=MAX_CONVERSIONS, expected=expected[channel])
               for channel in (0, 1)}
    session = Session(folder, deck_body, started)
    try:
        session.set_input(finders[0].next_input())
        for turn in range(2 * MAX_CONVERSIONS):
            channel = turn % 2
            if all(finder.done for finder in finders.values()):
                break
            session.run_to((24 + 12 * turn) * CLOCK + READ_AFTER)
            seen, word = session.word(vdd)
            if seen != channel:
                raise whole.SimulationError(f"expected a word of channel {'AB'[channel]}, read one of {'AB'[seen]}")
            # this channel's next track has begun with the edge that marked its word valid
            finder = finders[channel]
            if not finder.done:
                finder.record(word)
            if not finder.done:
                session.set_input(finder.next_input())
        else:
            raise search.SearchError(f"the search did not finish in {MAX_CONVERSIONS} conversions a channel")
        session.command("rusage all")
    finally:
        session.close()
    return finders[0], finders[1]


def conditions(vdd, temp, sample):
    """Supply and temperature of each confirming session."""
    wanted = list(SAMPLE_CONDITIONS) if sample else []
    if not (math.isclose(vdd, TEST_VDD) and math.isclose(temp, TEST_TEMP)) and (vdd, temp) not in wanted:
        wanted.append((vdd, temp))
    return wanted


def report(where, found_a, found_b, code_a, code_b):
    """Print one session's result; returns the offset left between the channels."""
    left = abs((found_a.offset_lsb - code_a) - (found_b.offset_lsb - code_b))
    print(f"{where}: offset A {found_a.offset_lsb:+.3f} LSB, B {found_b.offset_lsb:+.3f} LSB, "
          f"trimmed {left:.3f} LSB, conversions A {found_a.conversions}, B {found_b.conversions}")
    return left


def main():
    top = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VREF"])
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    lsb = search.nominal_lsb(vref)

    # search
    found_a, found_b = search_both(top / "search", lsb, TEST_VDD, body(0, 0, TEST_VDD, TEST_TEMP))
    code_a, code_b = search.trim_codes(found_a.offset_lsb, found_b.offset_lsb)
    print(f"trim codes: A {code_a}, B {code_b}")
    worst = report(f"search at {TEST_VDD} V, {TEST_TEMP} C", found_a, found_b, code_a, code_b)

    # confirming sessions, codes on the offset pins: each code moves its channel's step by
    # that many LSB, so the searches start where the step lies at the search's conditions
    expected = (-(found_a.offset_lsb - code_a) * lsb, -(found_b.offset_lsb - code_b) * lsb)
    def confirm(condition, started):
        supply, degrees = condition
        folder = top / f"trimmed_{supply:.2f}v_{degrees:+.0f}c"
        return search_both(folder, lsb, supply, body(code_a, code_b, supply, degrees), expected, started)

    wanted = conditions(vdd, temp, sample)
    for (supply, degrees), (left_a, left_b) in zip(wanted, whole.run_all(wanted, confirm, first_done=True)):
        worst = max(worst, report(f"trimmed at {supply:g} V, {degrees:g} C", left_a, left_b, 0, 0))

    print(f"offset_lsb = {worst:.4f}")
    print(whole.cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (whole.SimulationError, search.SearchError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
