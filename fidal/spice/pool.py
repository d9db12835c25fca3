import multiprocessing
import os
import pickle
import threading
from collections import deque
from concurrent.futures import Future
from multiprocessing.connection import wait
from pathlib import Path

from fidal import ROOT
from fidal.spice.sim import Fixture, Held, Simulator, circuit_name, sim_options


class WorkerError(RuntimeError):
    """A worker process that ended on its own; names its circuit and the job it held."""


def _serve(connection, kit_args, corner, options, target, cache_path, folder, netlists):
    from fidal.kit import Kit

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # libngspice reads .spiceinit from its working folder before the home folder
    (folder / ".spiceinit").write_text("")
    os.chdir(folder)
    sim = Simulator(Kit(*kit_args), corner, options, target, cache_path, netlists)
    while True:
        job = connection.recv()
        if job is None:
            break
        function, args = job
        before = sim.transients, sim.hits, len(sim.loads)
        try:
            value = function(sim, *args)
        except Exception as error:
            connection.send(("error", _portable(error)))
            continue
        connection.send(("value", (value, sim.transients - before[0], sim.hits - before[1],
                                   sim.loads[before[2]:])))
    connection.close()


def _portable(error):
    try:
        pickle.loads(pickle.dumps(error))
        return error
    except Exception:
        return RuntimeError("%s: %s" % (type(error).__name__, error))


def describe_job(function, args):
    def text(value):
        if isinstance(value, (Fixture, Held)):
            return value.name
        if isinstance(value, float):
            return "%.6g" % value
        return str(value)

    return "%s(%s)" % (getattr(function, "__name__", function), ", ".join(text(a) for a in args))


class _Worker:
    def __init__(self, pool, slot, target):
        parent, child = pool.context.Pipe()
        self.process = pool.context.Process(
            target=_serve, name="fidal-w%d" % slot, daemon=True,
            args=(child, pool.kit_args, pool.corner, pool.options, target, pool.cache_path,
                  str(pool.run_root / ("w%d" % slot)), pool.netlists))
        self.process.start()
        child.close()
        self.connection = parent
        self.slot = slot
        self.target = target
        self.job = None
        self.used = 0

    def name(self, kit):
        return circuit_name(kit, self.target)


class Tally:
    """Transients and cache hits of one part of a run."""

    def __init__(self):
        self.transients = 0
        self.hits = 0


class Pool:
    """Worker processes, each with its own run folder, one libngspice and one circuit for its
    whole life. The first argument of every job names its circuit, a cell, a Held cell or a Fixture. A job
    whose circuit no worker holds starts a new process, in a free slot or in place of the
    idle worker used least recently. Cells are read from netlists, the folder of one flavour.
    loads holds (circuit, seconds) of every circuit load."""

    def __init__(self, kit, corner, workers=1, cache_path=None, run_root=None, options=None,
                 netlists=None):
        if workers < 1:
            raise ValueError("a pool needs at least one worker, not %r" % workers)
        self.kit = kit
        self.corner = corner
        self.workers = workers
        self.options = options or sim_options()
        self.netlists = netlists
        self.kit_args = (str(kit.root.parent.resolve()), kit.name, kit.library)
        self.cache_path = str(Path(cache_path).resolve()) if cache_path else None
        self.run_root = Path(run_root or ROOT / "build/run").resolve()
        self.context = multiprocessing.get_context("spawn")
        self.slots = [None] * workers
        self.retired = []
        self.queue = deque()
        self.lock = threading.Lock()
        self.wake_reader, self.wake_writer = self.context.Pipe(duplex=False)
        self.woken = False
        self.failure = None
        self.closing = False
        self.transients = 0
        self.hits = 0
        self.loads = []
        self.started = 0
        self.clock = 0
        self.thread = threading.Thread(target=self._dispatch, name="fidal-pool", daemon=True)
        self.thread.start()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def map(self, function, argument_lists, tally=None):
        """function(sim, *args) for every argument list, in order; raises the first error.
        tally, if given, counts the transients and cache hits of these jobs alone."""
        futures = []
        with self.lock:
            if self.failure:
                raise self.failure
            if self.closing:
                raise RuntimeError("the pool is closed")
            for args in argument_lists:
                args = tuple(args)
                future = Future()
                self.queue.append((self._target(args[0]), function, args, future))
                futures.append(future)
            self._wake()
        counted = [future.result() for future in futures]
        with self.lock:
            for counter in (self, tally) if tally is not None else (self,):
                counter.transients += sum(count for _, count, _ in counted)
                counter.hits += sum(hits for _, _, hits in counted)
        return [value for value, _, _ in counted]

    def close(self):
        with self.lock:
            if self.closing:
                return
            self.closing = True
            for job in self.queue:
                job[3].set_exception(RuntimeError("the pool was closed"))
            self.queue.clear()
            self._wake()
        self.thread.join()
        for worker in self.slots:
            if worker is not None:
                self._retire(worker)
        for process in self.retired:
            process.join()

    def _target(self, first):
        if isinstance(first, Held):
            return Held(self.kit.full_name(first.cell), tuple(first.levels), first.stressed, tuple(first.waves))
        return first if isinstance(first, Fixture) else self.kit.full_name(first)

    def _wake(self):
        # under the lock; one byte waits at most, so the pipe never fills
        if not self.woken:
            self.wake_writer.send_bytes(b"")
            self.woken = True

    # dispatch thread
    def _dispatch(self):
        try:
            self._serve_jobs()
        except BaseException as error:
            with self.lock:
                self._fail(RuntimeError("the pool's dispatch failed: %s: %s" % (type(error).__name__, error)))

    def _serve_jobs(self):
        while True:
            with self.lock:
                self._assign()
                workers = [w for w in self.slots if w is not None]
                if self.closing and not any(w.job for w in workers):
                    return
            handles = [self.wake_reader] + [w.connection for w in workers] + \
                [w.process.sentinel for w in workers]
            ready = wait(handles)
            with self.lock:
                while self.wake_reader.poll():
                    self.wake_reader.recv_bytes()
                self.woken = False
                for worker in workers:
                    if self.slots[worker.slot] is not worker:
                        continue
                    if worker.connection in ready:
                        self._reply(worker)
                    elif worker.process.sentinel in ready:
                        self._died(worker)

    def _assign(self):
        needed = {job[0] for job in self.queue}
        waiting = deque()
        while self.queue:
            job = self.queue.popleft()
            worker = self._idle(job[0]) or self._spare(job[0], needed)
            if worker is None:
                waiting.append(job)
                continue
            function, args, future = job[1:]
            try:
                worker.connection.send((function, args))
            except Exception as error:
                future.set_exception(error)
                continue
            worker.job = job
            self.clock += 1
            worker.used = self.clock
        self.queue = waiting

    def _idle(self, target):
        for worker in self.slots:
            if worker is not None and worker.job is None and worker.target == target:
                return worker
        return None

    def _spare(self, target, needed):
        if None not in self.slots:
            idle = [w for w in self.slots if w.job is None and w.target not in needed]
            if not idle:
                return None
            self._retire(min(idle, key=lambda w: w.used))
        slot = self.slots.index(None)
        self.slots[slot] = _Worker(self, slot, target)
        self.started += 1
        return self.slots[slot]

    def _retire(self, worker):
        self.slots[worker.slot] = None
        try:
            worker.connection.send(None)
        except OSError:
            pass
        self.retired.append(worker.process)

    def _reply(self, worker):
        try:
            kind, value = worker.connection.recv()
        except (EOFError, OSError):
            self._died(worker)
            return
        except Exception as error:
            kind, value = "error", RuntimeError("unreadable reply from worker w%d: %s" % (worker.slot, error))
        future = worker.job[3]
        worker.job = None
        if kind == "value":
            value, count, hits, loads = value
            self.loads += [(worker.name(self.kit), seconds) for seconds in loads]
            future.set_result((value, count, hits))
            return
        future.set_exception(value)
        # a job that raised may leave libngspice in any state, so its process serves no other
        self._retire(worker)

    def _died(self, worker):
        worker.process.join()
        held = "during %s" % describe_job(*worker.job[1:3]) if worker.job else "while idle"
        self._fail(WorkerError("worker w%d holding %s ended with exit code %s %s" % (
            worker.slot, worker.name(self.kit), worker.process.exitcode, held)), worker)

    def _fail(self, error, dead=None):
        # every waiting and running job fails with the error, and no job starts again
        self.failure = error
        for job in self.queue:
            job[3].set_exception(self.failure)
        self.queue.clear()
        for other in self.slots:
            if other is None:
                continue
            if other.job:
                other.job[3].set_exception(self.failure)
                other.job = None
            if other is not dead:
                other.process.terminate()
            self.retired.append(other.process)
            self.slots[other.slot] = None
