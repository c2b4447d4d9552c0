"""ngspice session over a pipe."""

import os
import re
import subprocess
from pathlib import Path

FAILURES = re.compile(r"^\s*(error\b|fatal|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix"
                      r"|.*no such vector|.*unknown command)", re.IGNORECASE)


NICENESS = 5


class SimulationError(RuntimeError):
    pass


class Session:
    """One ngspice process that keeps its circuit across alterparam and reset.

    Commands go to ngspice's stdin in pipe mode. Each batch ends with an echo
    of a marker, and the output up to the marker belongs to that batch. Any
    error line, or ngspice ending, raises SimulationError.
    """

    def __init__(self, deck, work, log=None):
        self.deck = Path(deck)
        self.work = Path(work)
        self.log = open(log, "w") if log else None
        self.count = 0
        self.cpu_s = None
        # Run below the sign-off's deck runs, so that the whole-divider run, the longest single one,
        # keeps its core while these sessions, several to a bench, outnumber the cores
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.work, text=True, bufsize=1,
                                        preexec_fn=lambda: os.nice(NICENESS),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(["echo loaded"])

    def command(self, lines):
        self.count += 1
        marker = f"@@done{self.count}"
        text = "".join(f"{line}\n" for line in lines) + f"echo {marker}\n"
        if self.log:
            self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice ended before {lines[0]!r} ({self.deck})") from None

        # Read up to the marker
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"ngspice ended during {lines!r} ({self.deck}):\n" + "".join(output[-20:]))
            if self.log:
                self.log.write(line)
            if line.strip().endswith(marker) and "echo" not in line:
                break
            output.append(line)

        bad = [line.strip() for line in output if FAILURES.match(line.split("->")[-1])]
        if bad:
            raise SimulationError(f"ngspice reported {bad[0]!r} during {lines!r} ({self.deck})")
        return output

    def cpu_now(self):
        """CPU time (user and system, s) that the running ngspice has used so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        """End ngspice and return its CPU time (user and system, s)."""
        if self.cpu_s is not None:
            return self.cpu_s
        # Reap with wait4 alone, because poll() would take the child's resource usage with it
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        self.process.stdout.read()
        self.process.stdout.close()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s = usage.ru_utime + usage.ru_stime
        if self.log:
            self.log.close()
        return self.cpu_s
