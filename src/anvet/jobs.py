import os
from concurrent.futures import ProcessPoolExecutor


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


def run_jobs(function, jobs, workers=None):
    workers = workers or worker_count()
    if workers == 1 or len(jobs) <= 1:
        return [function(*job) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(function, *job) for job in jobs]
        return [future.result() for future in futures]
