"""One way to run independent simulations side by side, with one progress line per batch."""
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

# At most this many ngspice runs side by side (one thread each), whatever the core count: the
# ring transients a minute rose with every job up to eight on this machine, a run among eight
# about 30 % slower than alone (reports/jobs_throughput.json, docs/ci.md "Job count"); past
# eight nothing was measured. The Makefile's JOBS_MAX is the same figure (tests/test_parallel.py).
JOBS_MAX = 8


def default_jobs():
    """One job a core this process may run on (taskset's CPU list, not the machine's count),
    at most JOBS_MAX."""
    try:
        n = len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        n = os.cpu_count() or 2
    return max(1, min(n, JOBS_MAX))


def pmap(fn, items, jobs, label, batch=None):
    """fn(item) -> (key, value) over items in `jobs` processes; returns {key: value}.
    Prints a progress line after every `batch` finished items (default: every `jobs`)."""
    jobs = max(1, jobs)
    batch = max(1, batch or jobs)
    out, t0, done = {}, time.time(), 0
    with ProcessPoolExecutor(jobs) as ex:
        futs = [ex.submit(fn, it) for it in items]
        for f in as_completed(futs):
            k, v = f.result()
            out[k] = v
            done += 1
            if done % batch == 0 or done == len(items):
                print(f"{label}: {done}/{len(items)} done, {time.time() - t0:.0f} s", flush=True)
    return out
