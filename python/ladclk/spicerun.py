import resource
import subprocess
import threading

# lines of a failed ngspice run; a preset on a node that is not there is only a warning
NGSPICE_ERRORS = ("Error", "error:", "Timestep too small", "simulation(s) aborted",
                  "Simulation interrupted", "doAnalyses", "singular matrix", "non-existent node")


class LoopError(RuntimeError):
    pass


def ngspice_failures(log, expected=(), paused=False):
    """Lines of an ngspice log that report a failure. `expected` lists whole lines that look like
    errors but are not. With `paused`, the report that follows a met stop condition is expected
    too, because the first pause of a transient can repeat the last message of its operating point."""
    lines = log.splitlines()
    failed = []
    for index, line in enumerate(lines):
        if not any(word in line for word in NGSPICE_ERRORS) or line.strip() in expected:
            continue
        if paused and line.startswith("doAnalyses:") and index and "condition met: stop" in lines[index - 1]:
            continue
        failed.append(line)
    return failed


def run_ngspice(folder, name, text, expected=(), paused=False):
    """Run a deck in folder and return its CPU time; see ngspice_failures for `expected` and `paused`."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)
    failed = ngspice_failures(result.stdout + result.stderr, expected, paused)
    if result.returncode != 0 or failed:
        raise LoopError(f"ngspice failed in {deck}: {failed[:3] or result.returncode}")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class PausedRun:
    """An ngspice run in pipe mode, told at each pause of its transient what to do next."""

    def __init__(self, folder, name, text):
        (folder / f"{name}.sp").write_text(text)
        self.log = folder / f"{name}.log"
        self.lines, self.read, self.marks, self.ended, self.finished = [], 0, 0, False, False
        self.changed = threading.Condition()
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        threading.Thread(target=self._collect, daemon=True).start()

    def _collect(self):
        for line in self.process.stdout:
            with self.changed:
                self.lines.append(line.rstrip("\n"))
                self.changed.notify_all()
        with self.changed:
            self.ended = True
            self.changed.notify_all()

    def _marked(self, mark):
        found = any(line.strip().endswith(mark) and "echo" not in line for line in self.lines[self.read:])
        self.read = len(self.lines)
        return found

    def send(self, commands):
        """Send commands and wait until ngspice has carried them out."""
        self.marks += 1
        mark = f"paused_run_mark_{self.marks}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        with self.changed:
            self.changed.wait_for(lambda: self._marked(mark) or self.ended)
            ended = self.ended
        if ended:
            self.finish()
            raise LoopError(f"ngspice ended before it carried out {commands[-1]!r}, see {self.log}")

    def finish(self):
        """Quit ngspice, keep its log, and fail on any error it reports."""
        if self.finished:
            return
        self.finished = True
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        with self.changed:
            self.changed.wait_for(lambda: self.ended)
        log = "\n".join(self.lines)
        self.log.write_text(log)
        failed = ngspice_failures(log, paused=True)
        if self.process.returncode != 0 or failed:
            raise LoopError(f"ngspice failed in {self.log}: {failed[:3] or self.process.returncode}")
