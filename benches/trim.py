"""trim bench: the tester's offset search on the whole converter, then the trimmed offset.

The search runs as a tester would run it once, at 1.2 V and 27 C, on this corner's
process and mismatch: one continuous ngspice session in which the input moves between
conversions, a coarse code at zero input, then bisection to 1/8 LSB for each channel.
The trim codes round the difference of the two offsets. A second session, at the
corner's own supply and temperature with the codes on the offset pins, repeats the
search and gives the offset left between the channels.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import whole  # noqa: E402
from measure import search  # noqa: E402

CLOCK = 1 / 240e6
READ_AFTER = 1e-9            # after the edge that marks a word valid
MAX_CONVERSIONS = 10         # per channel and session
TEST_VDD, TEST_TEMP = 1.2, 27


class Session:
    """One ngspice process in pipe mode, stopped after each word to move the input."""

    def __init__(self, folder, body):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(whole.deck("* trim session", body))
        self.log = open(folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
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
        self.command("resume" if self.started else f"tran 20p {(24 * MAX_CONVERSIONS + 40) * CLOCK:.4e}")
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


def body(off_a, off_b, vdd=None, temp=None):
    lines = [whole.offset_sources(off_a, off_b)]
    if vdd is not None:
        lines += [f".param vdd = {vdd}", f".temp {temp}"]
    lines += ["vdiff_src diff 0 0",
              "binp_src inp_src 0 v={vcm} + v(diff)/2",
              "binn_src inn_src 0 v={vcm} - v(diff)/2",
              ".save v(qvalid) v(qchannel) " + " ".join(f"v(q{bit})" for bit in range(9, -1, -1))]
    return "\n".join(lines)


def search_both(folder, lsb, vdd, deck_body):
    """Both channels' searches in one session. A channel's word leaves on the edge that
    starts its next track, and the other channel tracks twelve counts later, so the input
    is moved for a channel as soon as its word is read."""
    finders = {0: search.StepSearch(lsb), 1: search.StepSearch(lsb)}
    session = Session(folder, deck_body)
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
    finally:
        session.close()
    return finders[0], finders[1]


def main():
    top = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VREF"])
    lsb = 2 * vref * 511 / 512 / 1024 / 1.045        # nominal, with Cp at 4.5% of C_total

    found_a, found_b = search_both(top / "search", lsb, TEST_VDD, body(0, 0, TEST_VDD, TEST_TEMP))
    code_a, code_b = search.trim_codes(found_a.offset_lsb, found_b.offset_lsb)
    print(f"search at {TEST_VDD} V, {TEST_TEMP} C: offset A {found_a.offset_lsb:+.3f} LSB, B {found_b.offset_lsb:+.3f} LSB")
    print(f"trim codes: A {code_a}, B {code_b}")

    left_a, left_b = search_both(top / "trimmed", lsb, vdd, body(code_a, code_b))
    print(f"trimmed at {vdd} V, {temp} C: offset A {left_a.offset_lsb:+.3f} LSB, B {left_b.offset_lsb:+.3f} LSB")
    print(f"offset_a_lsb = {left_a.offset_lsb:.4f}")
    print(f"offset_b_lsb = {left_b.offset_lsb:.4f}")
    print(f"offset_lsb = {abs(left_a.offset_lsb - left_b.offset_lsb):.4f}")
    print(whole.cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (whole.SimulationError, search.SearchError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
