import os
from collections import OrderedDict
from concurrent.futures import ProcessPoolExecutor
from multiprocessing.util import Finalize


def worker_count():
    text = os.environ.get("ANVET_JOBS")
    if text is None:
        return len(os.sched_getaffinity(0))
    try:
        count = int(text)
    except ValueError as error:
        raise ValueError(f"ANVET_JOBS must be a whole number, not {text!r}") from error
    if count < 1:
        raise ValueError(f"ANVET_JOBS must be at least 1, not {count}")
    return count


class JobPool:
    """Worker processes kept for several batches, so that each can keep its ngspice sessions."""

    def __init__(self, workers=None):
        self.workers = workers or worker_count()
        self.executor = None

    def __enter__(self):
        if self.workers > 1:
            self.executor = ProcessPoolExecutor(max_workers=self.workers)
        return self

    def __exit__(self, *exc):
        if self.executor is not None:
            self.executor.shutdown()

    def run(self, function, jobs):
        if self.executor is None:
            return [function(*job) for job in jobs]
        futures = [self.executor.submit(function, *job) for job in jobs]
        return [future.result() for future in futures]


def run_jobs(function, jobs, workers=None, pool=None):
    if pool is not None:
        return pool.run(function, jobs)
    workers = workers or worker_count()
    if workers == 1 or len(jobs) <= 1:
        return [function(*job) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as executor:
        futures = [executor.submit(function, *job) for job in jobs]
        return [future.result() for future in futures]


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
