"""One way to run independent simulations side by side, with one progress line per batch."""
import time
from concurrent.futures import ProcessPoolExecutor, as_completed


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
