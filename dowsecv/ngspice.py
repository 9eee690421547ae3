"""One ngspice process driven through a pipe, so that a mismatch sample keeps its draw."""

import re
import subprocess

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"is not available|failed!|unable to open|undefined parameter|no such command",
                   re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def parse_value(text):
    """A number as ngspice prints it; anything else is an error, never a zero."""
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"unparsable value {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SimulationError(f"value {text!r} is not finite")
    return value


def read_values(lines, names):
    """Pick `name = number` lines for the wanted names; a missing or garbled one is an error."""
    found = {}
    for line in lines:
        if ERROR.search(line):
            raise SimulationError(line.strip())
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = parse_value(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    return found


class Session:
    """An interactive ngspice fed on stdin; every batch of commands ends in a marker line."""

    def __init__(self, deck, command=("ngspice", "-p"), log=None):
        self.log = log
        self.count = 0
        self.process = subprocess.Popen(list(command), stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run(["set noaskquit", "set num_threads=1", f"source {deck}"])

    def run(self, commands):
        """Send commands, return what ngspice printed up to the marker; stop on any error line."""
        self.count += 1
        marker = f"@@batch{self.count}"
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice ended before {marker}{self.ended()}") from None
        lines = []
        for line in self.process.stdout:
            if self.log:
                self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SimulationError(f"ngspice ended before {marker}{self.ended()}: " + "".join(lines[-5:]).strip())
        for line in lines:
            if ERROR.search(line):
                raise SimulationError(line.strip())
        return lines

    def ended(self):
        """Exit status of a process that has closed its output, for the error message."""
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        return f" (exit status {self.process.wait()})"

    def values(self, commands, names):
        return read_values(self.run(commands), [name.lower() for name in names])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.stdout.read()
            self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except BrokenPipeError:
                pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
