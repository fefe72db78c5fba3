"""A thin process pool: one worker per core, one ngspice thread per run, results in input order."""
from __future__ import annotations

import multiprocessing as mp
import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from typing import Callable, Iterable, TypeVar

T = TypeVar("T")
R = TypeVar("R")


def workers() -> int:
    """ENSETTLE_WORKERS, else the cores this process may run on (what `nproc` prints)."""
    env = os.environ.get("ENSETTLE_WORKERS")
    if env:
        return max(1, int(env))
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:  # not Linux
        return os.cpu_count() or 1


def pmap(fn: Callable[[T], R], items: Iterable[T], n_workers: int | None = None,
         on_done: Callable[[int, R], None] | None = None,
         on_error: Callable[[int, Exception], None] | None = None) -> list[R]:
    """Map fn over items in a process pool (or in-process for one worker); results in input order.

    `on_done(index, result)` is called in this (the parent) process as each item finishes, in the
    order they finish. An exception in a task propagates and the items not started are cancelled;
    `on_error(index, exception)`, if given, is called first (in the parent) and may raise its own
    exception instead, chained to the task's."""
    items = list(items)
    n = min(n_workers or workers(), max(1, len(items)))
    if n == 1:
        out: list[R] = []
        for i, x in enumerate(items):
            try:
                r = fn(x)
            except Exception as exc:
                if on_error is not None:
                    on_error(i, exc)
                raise
            out.append(r)
            if on_done is not None:
                on_done(i, r)
        return out
    results: list = [None] * len(items)
    with ProcessPoolExecutor(max_workers=n, mp_context=mp.get_context("fork")) as ex:
        # submitted in input order: the pool starts them in that order (the longest first, where the
        # caller put them first)
        index = {ex.submit(fn, x): i for i, x in enumerate(items)}
        try:
            for fut in as_completed(index):
                i = index[fut]
                try:
                    results[i] = fut.result()
                except Exception as exc:
                    if on_error is not None:
                        on_error(i, exc)
                    raise
                if on_done is not None:
                    on_done(i, results[i])
        except BaseException:
            for fut in index:  # what has not started never will; the running ones end on their own
                fut.cancel()
            raise
    return results
