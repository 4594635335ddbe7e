# ngspice session over a pipe

import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    """ngspice stopped, or reported an error that voids the run."""


ERROR_MARKS = ("error", "timestep too small", "simulation(s) aborted", "no such vector", "singular matrix")


def fatal(line):
    """Whether an ngspice output line voids the run.

    A singular matrix reported as a warning comes from gmin stepping in the operating
    point, which goes on to a solution (a floating off trim plate sets it off). A singular
    matrix that stops the run also prints an error, a small time step or an abort.
    """
    lowered = line.lower().strip()
    if "echo" in lowered or lowered.startswith("warning: singular matrix"):
        return False
    return any(mark in lowered for mark in ERROR_MARKS)


class Session:
    """One ngspice process that keeps its circuit, and so its mismatch draw, across analyses.

    Commands are sent on stdin, and each batch ends with an echo of a marker so that the
    reply can be cut from the stream. Everything ngspice prints is kept in the log file.
    """

    def __init__(self, deck, log, cwd=None, limit=2000):
        self.log = open(log, "w")
        self.count = 0
        self.limit = limit
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=cwd, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send("echo session open")

    def send(self, text):
        """Run the commands in text and return what ngspice printed, or raise on an error line."""
        self.count += 1
        if self.count > self.limit:
            raise SimulationError(f"more than {self.limit} command batches in one session")
        marker = f"@@batch{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        reply = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            reply.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"ngspice ended before answering: {text.splitlines()[0]!r}")
        self.log.flush()
        for line in reply:
            if fatal(line):
                raise SimulationError(f"ngspice: {line.strip()}")
        return "".join(reply)

    def note(self, text):
        """Put a line of the bench's own into the log, in order with ngspice's."""
        self.log.write(text + "\n")
        self.log.flush()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.close()


def value(reply, name):
    """The number that a meas or print line gave for name, or raise."""
    for line in reply.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise SimulationError(f"no value of {name} in the reply")


def deck_text(title, includes, body):
    lines = [f"* {title}"] + [f'.include "{Path(path)}"' for path in includes] + [body, ".end", ""]
    return "\n".join(lines)
