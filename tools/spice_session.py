"""ngspice session over a pipe"""

import subprocess

MARK = "@@renfold-done@@"


class SimulationError(RuntimeError):
    pass


class Session:
    """One interactive ngspice process that keeps its circuit, and its mismatch draw, between runs."""

    def __init__(self, deck, cwd, log=None, executable="ngspice"):
        self.log = open(log, "w") if log else None
        self.process = subprocess.Popen(
            [executable, "-p", deck], cwd=cwd, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("echo started")

    def command(self, line, tolerate=()):
        """Send one command and return what ngspice printed before it finished. Markers in
        tolerate are not taken as failures, for a caller that checks the outcome itself."""
        if self.process.poll() is not None:
            raise SimulationError("ngspice has exited")
        self.process.stdin.write(line + "\n" + "echo " + MARK + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            text = self.process.stdout.readline()
            if text == "":
                raise SimulationError("ngspice stopped during: " + line)
            if self.log:
                self.log.write(text)
            if text.strip().endswith(MARK) and "echo" not in text:
                break
            lines.append(text.rstrip("\n"))
        output = "\n".join(lines)
        for marker in ("Error", "error:", "doAnalyses", "Timestep too small", "timestep too small"):
            if marker in output and marker not in tolerate:
                raise SimulationError("ngspice failed on '%s': %s" % (line, _first_match(lines, marker)))
        return output

    def value(self, expression):
        """Evaluate a scalar expression and return it as a float."""
        output = self.command("print " + expression)
        return parse_print(output, expression)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=20)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        if self.log:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def _first_match(lines, marker):
    for text in lines:
        if marker in text:
            return text.strip()
    return ""


def parse_print(output, expression):
    """Read the value from ngspice's 'print' output of one scalar."""
    for text in output.splitlines():
        if "=" not in text or "->" in text:
            continue
        left, right = text.split("=", 1)
        fields = right.split()
        if not fields:
            continue
        try:
            return float(fields[0])
        except ValueError:
            continue
    raise SimulationError("no value for '%s' in: %r" % (expression, output[-300:]))
