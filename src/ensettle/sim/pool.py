"""A thin process pool: one worker per core, one ngspice thread per run, results in input order."""
from __future__ import annotations

import multiprocessing as mp
import os
from concurrent.futures import ProcessPoolExecutor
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


def pmap(fn: Callable[[T], R], items: Iterable[T], n_workers: int | None = None) -> list[R]:
    """Map fn over items in a process pool (or in-process for one worker). Exceptions propagate."""
    items = list(items)
    n = min(n_workers or workers(), max(1, len(items)))
    if n == 1:
        return [fn(x) for x in items]
    with ProcessPoolExecutor(max_workers=n, mp_context=mp.get_context("fork")) as ex:
        return list(ex.map(fn, items))
