"""Decks of the whole converter for the command benches (levels, trim).

Each deck reads the models and parameters of signoff's header, the leaf cells of its
netlist, the blocks above them and the converter's surroundings from converter.inc.
"""

import contextlib
import fcntl
import os
import re
import resource
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Largest transient step. Without it ngspice takes the 20 ps print step as its largest
# step, which costs half as many time points again for the same codes.
MAX_STEP = "1n"

# lines of an ngspice log that void its run. 'Too many iterations without convergence'
# is not one of them: in pipe mode ngspice prints it when the first 'stop when' halts
# the tran command (trim logs), and each later stop is printed without it.
FAILED = re.compile(r"(?m)^\s*(error|fatal)\b|^Error|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"could not find|unknown subckt|Unable to open", re.I)


class SimulationError(RuntimeError):
    """An ngspice run failed, so its figures are not this circuit's."""


def environment():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run this through signoff")
    return Path(header), Path(netlist)


def surroundings():
    """converter.inc with its relative includes and $ROOT made absolute."""
    text = (ROOT / "benches/converter.inc").read_text()
    text = text.replace("$ROOT", str(ROOT))
    return re.sub(r"(?m)^\.include \.\./", f".include {ROOT}/", text)


def deck(title, body):
    header, netlist = environment()
    return "\n".join([title, f".include {header}", f".include {netlist}", surroundings(), body, ".end", ""])


def check(log_text, what):
    found = FAILED.search(log_text)
    if found:
        raise SimulationError(f"{what}: ngspice says '{found[0].strip()}'")


def run_batch(folder, title, body, minutes, started=None):
    """Run one deck in batch mode in its own folder; returns the log's text. started(),
    where given, is called once the ngspice process exists."""
    return run_text(folder, deck(title, body), minutes, started)


def run_text(folder, text, minutes, started=None):
    """run_batch for a deck that is already whole."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(text)
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    if started:
        started()
    try:
        text, _ = process.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise SimulationError(f"{folder}: ngspice did not finish in {minutes} minutes") from None
    (folder / "run.log").write_text(text)
    if process.returncode:
        raise SimulationError(f"{folder}: ngspice exited with {process.returncode}")
    check(text, str(folder))
    return text


def offset_sources(off_a, off_b):
    """The static offset pins as parameters of converter.inc."""
    return f".param off_a = {int(off_a)}\n.param off_b = {int(off_b)}"


def cpu_line():
    """CPU time of every ngspice run this bench started, for the README's budget."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return f"ngspice cpu seconds: {usage.ru_utime + usage.ru_stime:.1f}"


# A command bench is one run of signoff's pool, and the pool fills every core while it has
# runs to start. A command runs its ngspice processes one after another, and starts more
# beside them (EXTRA at most) only where at least FREE_CORES cores hold no ngspice process,
# which happens once the pool has started all its runs. It asks only after one of its own
# runs has ended, when the pool has long started its first runs. Each count and start happen
# under one lock, shared by every command of the project, so two commands cannot count the
# same cores, and a start leaves at least one core free.
FREE_CORES = 2
EXTRA = 2
POLL_SECONDS = 15
LOCK = ROOT / "build" / "ngspice-admission.lock"


def ngspice_processes(proc=Path("/proc")):
    """Number of ngspice processes on the machine, from /proc/*/comm."""
    count = 0
    for entry in proc.iterdir():
        if entry.name.isdigit():
            try:
                count += (entry / "comm").read_text().strip() == "ngspice"
            except OSError:
                pass      # the process ended while it was read
    return count


def may_add_process(running, cores):
    """Whether one more ngspice process may start beside the running ones."""
    return running + FREE_CORES <= cores


@contextlib.contextmanager
def admission():
    """The project's lock for counting cores and starting a process."""
    LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(LOCK, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def run_all(jobs, work, first_done=False, running=ngspice_processes, cores=os.cpu_count, extra=None):
    """work(job, started) for every job; returns the results in the order of the jobs.

    One worker runs the jobs one after another. Once a job of this command has ended
    (first_done: one ended before this call), each of EXTRA more workers takes a job whenever
    may_add_process allows; work calls started() once its ngspice process exists, and the
    lock is held until then. The first error stops the workers and is raised."""
    jobs = list(jobs)
    results = [None] * len(jobs)
    waiting = list(range(len(jobs)))
    guard = threading.Lock()
    one_ended = threading.Event()
    if first_done:
        one_ended.set()
    errors = []

    def take():
        with guard:
            return waiting.pop(0) if waiting and not errors else None

    def run(index, started):
        try:
            results[index] = work(jobs[index], started)
        except BaseException as error:      # carried to the caller
            with guard:
                errors.append(error)
        finally:
            started()           # in case work failed before its process started
            one_ended.set()

    def first_worker():
        while (index := take()) is not None:
            run(index, lambda: None)

    def extra_worker():
        while True:
            with guard:
                if not waiting or errors:
                    return
            if not one_ended.wait(timeout=POLL_SECONDS):
                continue
            index = None
            with admission():
                if may_add_process(running(), cores() or 1):
                    index = take()
                    if index is not None:
                        shown = threading.Event()
                        runner = threading.Thread(target=run, args=(index, shown.set))
                        runner.start()
                        shown.wait(timeout=60)
            if index is None:
                time.sleep(POLL_SECONDS)
            else:
                runner.join()

    extra = EXTRA if extra is None else extra
    workers = [threading.Thread(target=first_worker)] + [threading.Thread(target=extra_worker) for _ in range(extra)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    if errors:
        raise errors[0]
    return results
