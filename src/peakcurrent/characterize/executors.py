"""Where the characterisation decks run: the local process pool, or a Dask cluster.

Every deck is an independent, picklable job (``jobs.run_job``), so the run loop only
needs a ``concurrent.futures.Executor``.  ``process`` (the default) is a
``ProcessPoolExecutor`` on this machine.  ``dask`` hands the same jobs to a
``distributed`` cluster through its concurrent.futures interface
(``Client.get_executor``): the scheduler at ``scheduler`` (``tcp://host:8786``, a
team's existing cluster) or, when none is given, a ``LocalCluster`` of ``workers``
single-threaded worker processes.  Nothing else changes: each ngspice is still one
single-threaded process started by the job, results are assembled in the same order,
so the JSON results are the same bytes whichever executor ran them.

``dask``/``distributed`` are an optional extra (``pip install -e .[scale]``); asking
for the Dask executor without them is ``PC-801``, an unreachable scheduler ``PC-802``.
"""
from __future__ import annotations

from concurrent.futures import Executor, ProcessPoolExecutor

from ..errors import ExecutorError, SchedulerError

EXECUTORS = ("process", "dask")


class DaskExecutor(Executor):
    """``Client.get_executor()`` with the client (and the LocalCluster it started)
    closed on shutdown; ``cancel_futures`` drops what has not run yet, as the
    process pool does."""

    def __init__(self, workers: int, scheduler: str | None = None):
        try:
            from distributed import Client, LocalCluster
        except ImportError:
            raise ExecutorError("--executor dask needs the 'dask' and 'distributed' packages: "
                                "pip install -e '.[scale]'") from None
        self.cluster = None
        try:
            if scheduler:
                self.client = Client(scheduler, timeout="10s")
            else:
                # one single-threaded worker process per ngspice, as the process pool;
                # no dashboard (no server of ours on this machine)
                self.cluster = LocalCluster(n_workers=workers, threads_per_worker=1, processes=True,
                                            dashboard_address=None)
                self.client = Client(self.cluster)
        except (OSError, TimeoutError) as e:
            if self.cluster is not None:
                self.cluster.close()
            where = f"scheduler {scheduler}" if scheduler else "a LocalCluster"
            raise SchedulerError(f"cannot reach {where} for --executor dask ({type(e).__name__}: "
                                 f"{str(e).splitlines()[0] if str(e) else 'no answer'}); check --scheduler") from None
        self.pool = self.client.get_executor(pure=False)

    def submit(self, fn, /, *args, **kwargs):
        return self.pool.submit(fn, *args, **kwargs)

    def shutdown(self, wait: bool = True, *, cancel_futures: bool = False) -> None:
        self.pool.shutdown(wait=wait and not cancel_futures)
        self.client.close()
        if self.cluster is not None:
            self.cluster.close()


def open_pool(workers: int, executor: str = "process", scheduler: str | None = None, **process_kwargs) -> Executor:
    """An executor for ``workers`` parallel decks (``scheduler`` only with ``dask``)."""
    if executor == "process":
        if scheduler:
            raise ExecutorError("--scheduler applies to --executor dask only")
        return ProcessPoolExecutor(max_workers=workers, **process_kwargs)
    if executor == "dask":
        return DaskExecutor(workers, scheduler)
    raise ExecutorError(f"unknown executor '{executor}'; choose one of {', '.join(EXECUTORS)}")
