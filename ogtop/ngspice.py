# ------------------------------------------------------------------
# ngspice.py        One ngspice process in pipe mode
# ------------------------------------------------------------------
import codecs
import collections
import os
import select
import subprocess
import time
from pathlib import Path

from .errors import OgtopError

# A fresh deck matches a resident run bit for bit only when both read this .spiceinit.
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

FAULTS = ("error", "too small")

# ngspice closes every load failure with this line, after the line that gives the cause
CLOSING = "fatal error in ngspice"

# Guard against a hung ngspice, not a measured limit. A command whose closing echo has not come back by then is
# taken for a hang, and the process is killed.
ANSWER_GUARD = 600.0       # s from sending a command to its closing echo

TAIL      = 20             # lines kept of what ngspice printed last
FOLLOWING = 3              # lines kept after the fault line of a load failure


class Pipe:
    """ngspice reading commands from a pipe, with the deck loaded once and kept for the life of the process."""

    def __init__(self, deck_text, folder, name, *, deck="bench.sp", error=OgtopError):
        self.name, self.error = name, error
        self.folder = Path(folder)
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
            (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
            (self.folder / deck).write_text(deck_text)
        except OSError as fault:
            raise error(f"{name}: cannot write the run folder {self.folder} ({fault.strerror or fault})") from None
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=environment)
        except FileNotFoundError:
            raise error(f"{name}: ngspice is not on PATH") from None
        self.count = 0
        self.tail = collections.deque(maxlen=TAIL)
        self._decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
        self._lines, self._partial = collections.deque(), ""

    def command(self, *lines):
        """Send commands and return what ngspice printed; any error line ends the run."""
        if self.process.stdout.closed:
            raise self.error(f"{self.name}: the ngspice session is closed")
        self.count += 1
        mark = f"@@done{self.count}"
        try:
            self.process.stdin.write(("\n".join(lines) + f"\necho {mark}\n").encode())
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            self._read(None)
        printed = self._read(mark)
        faults = [index for index, line in enumerate(printed) if any(word in line.lower() for word in FAULTS)]
        if faults:
            raise self.error(f"{self.name}: ngspice: {cause(printed, faults[0])}")
        return printed

    def _read(self, mark):
        """Lines up to the echoed mark. An end of output or a silence past the guard raises, and a mark of None
        reads to the end of output."""
        printed = []
        stream = self.process.stdout.fileno()
        deadline = time.monotonic() + ANSWER_GUARD
        while True:
            while self._lines:
                line = self._lines.popleft().rstrip("\r")
                if mark is not None and line.strip() == mark:
                    return printed
                printed.append(line)
                self.tail.append(line)
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                self._stop()
                raise self.error(f"{self.name}: ngspice gave no answer within {ANSWER_GUARD:g} s and was stopped "
                                 f"(hang guard); it printed last: {last(self.tail)}")
            ready, _, _ = select.select([stream], [], [], remaining)
            if not ready:
                continue
            data = os.read(stream, 65536)
            if data:
                *complete, self._partial = (self._partial + self._decoder.decode(data)).split("\n")
                self._lines.extend(complete)
                continue

            # end of output
            rest = self._partial + self._decoder.decode(b"", final=True)
            if rest.strip():
                printed.append(rest)
                self.tail.append(rest)
            self._partial = ""
            raise self.error(f"{self.name}: ngspice {self._status()}: {ending(printed or self.tail)}")

    def _status(self):
        try:
            code = self.process.wait(timeout=ANSWER_GUARD)
        except subprocess.TimeoutExpired:
            self._stop()
            return "closed its output but did not exit, and was stopped"
        return f"was ended by signal {-code}" if code < 0 else f"exited with status {code}"

    def _stop(self):
        self.process.kill()
        self.process.wait()
        self._close_streams()

    def _close_streams(self):
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except (BrokenPipeError, OSError):
                pass

    def cpu(self):
        """CPU seconds the running ngspice has used, read from /proc because getrusage counts only ended children."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return 0.0
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.process.wait(timeout=ANSWER_GUARD)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self._close_streams()


def cause(printed, index):
    """The fault line, with the next unindented line when the fault line only announces it, as in "Error on line 12
    or its substitute:" followed by the echoed device and then the reason."""
    fault = printed[index].strip()
    if not fault.endswith(":"):
        return fault
    reason = next((line.strip() for line in printed[index + 1:]
                   if line.strip() and not line[0].isspace() and not line.startswith("ngspice ")), "")
    return f"{fault} {reason}".strip()


def ending(printed):
    """Why ngspice ended: its first fault line other than the closing "fatal error", with the few lines before the
    closing one that place it (such as "While reading FILE"), or else the last line it printed."""
    printed = list(printed)
    for index, line in enumerate(printed):
        if "error" in line.lower() and CLOSING not in line.lower():
            follows = []
            for after in printed[index + 1:]:
                if CLOSING in after.lower() or len(follows) == FOLLOWING:
                    break
                if after.strip():
                    follows.append(after.strip())
            return line.strip() + (f" ({'; '.join(follows)})" if follows else "")
    return last(printed)


def last(printed):
    lines = [line.strip() for line in printed if line.strip()]
    return lines[-1] if lines else "nothing"
