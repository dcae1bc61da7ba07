# ------------------------------------------------------------------
# jobs.py           Worker threads that share out resident sessions
# ------------------------------------------------------------------
import threading
from concurrent.futures import Future


class Workers:
    """Threads that run tasks, each task on a session of its key, each thread holding one session at a time.

    A thread takes the next task of the key it holds, then the first task of a key that no thread holds, and only
    then one of the key with the most tasks left, so a key's models are loaded once unless its tasks outnumber
    the free threads. open(key, index) starts a session for thread index, and a task is run as
    function(session, *arguments). Which thread runs a task changes no result, because a run does not depend on
    what its session ran before.
    """

    def __init__(self, count, open):
        self.open = open
        self.pending = []
        self.held = {}
        self.seconds = {}
        self.lock = threading.Lock()
        self.ready = threading.Condition(self.lock)
        self.closing = False
        self.threads = [threading.Thread(target=self.loop, args=(index,), daemon=True) for index in range(count)]
        for thread in self.threads:
            thread.start()

    def submit(self, key, function, *arguments):
        future = Future()
        with self.lock:
            if self.closing:
                raise RuntimeError("the workers are closed")
            self.pending.append((key, function, arguments, future))
            self.ready.notify()
        return future

    def cancel(self):
        """Drop every task not yet begun."""
        with self.lock:
            for _, _, _, future in self.pending:
                future.cancel()
            self.pending.clear()

    def close(self):
        with self.lock:
            self.closing = True
            self.ready.notify_all()
        for thread in self.threads:
            thread.join()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if exception[0] is not None:
            self.cancel()
        self.close()

    # ------------------------------------------------------------------
    # One thread
    # ------------------------------------------------------------------
    def pick(self, index):
        keys = [task[0] for task in self.pending]
        mine = self.held.get(index)
        if mine in keys:
            chosen = keys.index(mine)
        else:
            others = set(key for thread, key in self.held.items() if thread != index)
            free = [position for position, key in enumerate(keys) if key not in others]
            chosen = free[0] if free else keys.index(max(keys, key=lambda key: (keys.count(key), -keys.index(key))))
        return self.pending.pop(chosen)

    def loop(self, index):
        session = None
        try:
            while True:
                with self.lock:
                    while not self.pending and not self.closing:
                        self.ready.wait()
                    if not self.pending:
                        return
                    key, function, arguments, future = self.pick(index)
                    if self.held.get(index) != key:
                        self.held.pop(index, None)
                        switched = True
                    else:
                        switched = False
                    if not future.set_running_or_notify_cancel():
                        continue
                    if switched:
                        self.held[index] = key
                try:
                    if switched:
                        if session is not None:
                            session.close()
                            session = None
                        session = self.open(key, index)
                        self.count(key, session.cpu())
                    before = session.cpu()
                    result = function(session, *arguments)
                    self.count(key, session.cpu() - before)
                except BaseException as error:
                    # a session that failed is not trusted with the next task
                    if session is not None:
                        session.close()
                    session = None
                    with self.lock:
                        self.held.pop(index, None)
                    future.set_exception(error)
                else:
                    future.set_result(result)
        finally:
            if session is not None:
                session.close()

    def count(self, key, seconds):
        with self.lock:
            self.seconds[key] = self.seconds.get(key, 0.0) + seconds
