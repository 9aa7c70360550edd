import fcntl
import multiprocessing
import os
import signal
import sys
from collections import OrderedDict
from contextlib import contextmanager
from multiprocessing.connection import wait
from multiprocessing.util import Finalize
from pathlib import Path

from . import spice
from .spice import STOP_SIGNALS, die_with_parent, how_ended

LOCK_NAME = "lock"


class SettingError(Exception):
    pass


class StepError(Exception):
    """A job that failed, named by its table and point."""

    def __init__(self, table, point, how):
        super().__init__(f"{table} at {point}: {how}")
        self.table, self.point, self.how = table, point, how

    def __reduce__(self):
        return StepError, (self.table, self.point, self.how)


class Interrupted(BaseException):
    """SIGINT or SIGTERM reached the command. What was running and the earlier library kept are added
    on the way out."""

    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number
        self.tables = None
        self.during = None
        self.kept = None

    @property
    def name(self):
        return signal.Signals(self.number).name

    @property
    def status(self):
        return 128 + self.number


class LockError(Exception):
    pass


def worker_count():
    text = os.environ.get("ANVET_JOBS")
    if text is None:
        return len(os.sched_getaffinity(0))
    try:
        count = int(text)
    except ValueError:
        raise SettingError(f"ANVET_JOBS must be a whole number of workers, not {text!r}") from None
    if count < 1:
        raise SettingError(f"ANVET_JOBS must be at least 1, not {count}")
    return count


@contextmanager
def stopping_on_signals():
    """Turn SIGINT and SIGTERM into Interrupted while the command runs, once, so that the unwinding
    runs undisturbed, and give the caller its own handlers back afterwards."""
    def stop(number, frame):
        for each in STOP_SIGNALS:
            signal.signal(each, signal.SIG_IGN)
        raise Interrupted(number)

    earlier = {number: signal.signal(number, stop) for number in STOP_SIGNALS}
    try:
        yield
    finally:
        for number, handler in earlier.items():
            signal.signal(number, handler)


def failure_text(error):
    text = " ".join(str(error).split())
    return text or type(error).__name__


def serve(connection, parent):
    for number in STOP_SIGNALS:
        signal.signal(number, signal.SIG_IGN)
    die_with_parent(parent)
    while True:
        try:
            job = connection.recv()
        except EOFError:
            break
        if job is None:
            break
        function, arguments = job
        try:
            answer = ("done", function(*arguments))
        except Exception as error:
            answer = ("failed", error if isinstance(error, StepError) else failure_text(error))
        connection.send(answer)


def at_point(table, point, action):
    """Run one point of a job, so that a failure names the table and the point."""
    try:
        return action()
    except StepError:
        raise
    except Exception as error:
        raise StepError(table, point, failure_text(error)) from error


def labelled(describe, job, number):
    if describe is None:
        return f"job {number + 1}", "its points"
    return describe(job)


class Worker:
    def __init__(self, process, connection):
        self.process, self.connection = process, connection


class JobPool:
    """Worker processes kept for several batches, so that each can keep its ngspice sessions."""

    def __init__(self, workers=None):
        self.workers = workers or worker_count()
        self.started = []
        self.closed = False

    def __enter__(self):
        if self.workers > 1:
            self.start()
        return self

    def __exit__(self, kind, error, trace):
        self.close(kill=kind is not None)

    def start(self):
        context = multiprocessing.get_context("fork")
        parent = os.getpid()

        # a signal is held back until every worker has set its own dispositions
        blocked = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
        try:
            for _ in range(self.workers):
                mine, theirs = context.Pipe()
                process = context.Process(target=serve, args=(theirs, parent))
                process.start()
                theirs.close()
                self.started.append(Worker(process, mine))
        except BaseException:
            self.close(kill=True)
            raise
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, blocked)

    def close(self, kill=False):
        # a later worker holds copies of the earlier workers' pipes, so each is told to stop
        for worker in self.started:
            if kill and worker.process.is_alive():
                worker.process.kill()
            elif not kill:
                try:
                    worker.connection.send(None)
                except OSError:
                    pass
            worker.connection.close()
        for worker in self.started:
            worker.process.join()
        self.started = []
        self.closed = True

    def run(self, function, jobs, describe=None):
        # a pool is closed after a failed batch, and its jobs must not run here unseen instead
        if self.closed:
            raise StepError("a batch", "a closed pool", "no worker is left to run it")
        if not self.started:
            return run_here(function, jobs, describe)
        results = [None] * len(jobs)
        waiting = list(range(len(jobs)))
        idle, busy = list(self.started), {}
        try:
            while waiting or busy:
                while waiting and idle:
                    worker, number = idle.pop(0), waiting.pop(0)
                    busy[worker] = number
                    try:
                        worker.connection.send((function, jobs[number]))
                    except (BrokenPipeError, OSError):
                        self.lost(worker, jobs[number], number, describe)
                ready = wait([worker.connection for worker in busy] + [worker.process.sentinel for worker in busy])
                for worker in list(busy):
                    if worker.connection not in ready and worker.process.sentinel not in ready:
                        continue
                    number = busy[worker]
                    try:
                        kind, value = worker.connection.recv()
                    except (EOFError, OSError):
                        self.lost(worker, jobs[number], number, describe)
                    del busy[worker]
                    idle.append(worker)
                    if kind == "failed":
                        if isinstance(value, StepError):
                            raise value
                        raise StepError(*labelled(describe, jobs[number], number), value)
                    results[number] = value
        except Interrupted as stop:
            if stop.tables is None:
                stop.tables = sorted({labelled(describe, jobs[n], n)[0] for n in list(busy.values()) + waiting})
            raise
        except BaseException:
            # a worker still busy with a failed batch would answer the next one, so none is kept
            self.close(kill=True)
            raise
        return results

    def lost(self, worker, job, number, describe):
        worker.process.join()
        how = how_ended(worker.process.exitcode)
        raise StepError(*labelled(describe, job, number), f"worker process {worker.process.pid} {how}")


def run_here(function, jobs, describe=None):
    results = []
    for number, job in enumerate(jobs):
        try:
            results.append(function(*job))
        except Interrupted as stop:
            if stop.tables is None:
                stop.tables = sorted({labelled(describe, jobs[n], n)[0] for n in range(number, len(jobs))})
            raise
        except StepError:
            raise
        except Exception as error:
            raise StepError(*labelled(describe, job, number), failure_text(error)) from error
    return results


def run_jobs(function, jobs, workers=None, pool=None, describe=None):
    if pool is not None:
        return pool.run(function, jobs, describe)
    workers = workers or worker_count()
    if workers == 1 or len(jobs) <= 1:
        return run_here(function, jobs, describe)
    with JobPool(min(workers, len(jobs))) as pool:
        return pool.run(function, jobs, describe)


class KeptSessions:
    """The ngspice sessions that one worker process keeps from one job to the next, closed at its exit."""

    def __init__(self, kept):
        self.kept = kept
        self.sessions = OrderedDict()
        self.finalizer = None

    def get(self, key, open_session):
        """The session kept under key, or a new one from open_session, and whether this call opened it."""
        if key in self.sessions:
            self.sessions.move_to_end(key)
            return self.sessions[key], False
        if self.finalizer is None:
            self.finalizer = Finalize(None, self.close, exitpriority=10)
        while len(self.sessions) >= self.kept:
            _, oldest = self.sessions.popitem(last=False)
            oldest.close()
        self.sessions[key] = open_session()
        return self.sessions[key], True

    def drop(self, session):
        for key, kept in list(self.sessions.items()):
            if kept is session:
                del self.sessions[key]
        session.close()

    def close(self):
        while self.sessions:
            _, session = self.sessions.popitem()
            session.close()


class CornerLock:
    """The lock on a corner's run folder, held by every process of the run: forked workers inherit it
    and each ngspice is handed it."""

    def __init__(self, folder, command):
        self.path = Path(folder) / LOCK_NAME
        self.command = command
        self.descriptor = None

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        descriptor = os.open(self.path, os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = os.read(descriptor, 4096).decode(errors="replace").strip()
            os.close(descriptor)
            raise LockError(f"{self.path.parent} is locked by {holder_text(holder)}") from None
        os.ftruncate(descriptor, 0)
        os.write(descriptor, f"{os.getpid()} {self.command}\n".encode())
        self.descriptor = descriptor
        spice.shared_descriptors.append(descriptor)
        return self

    def __exit__(self, *exc):
        spice.shared_descriptors.remove(self.descriptor)
        os.close(self.descriptor)
        self.descriptor = None


def holder_text(holder):
    pid, _, command = holder.partition(" ")
    if not pid.isdigit():
        return "a process that wrote no name in its lock file"
    text = f"process {pid} ({command})"
    if not Path(f"/proc/{pid}").exists():
        text += ", which has ended while a worker or ngspice that it started still runs"
    return text


def command_text():
    return " ".join(["anvet", *sys.argv[1:]])
