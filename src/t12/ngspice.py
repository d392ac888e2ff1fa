"""One ngspice process in pipe mode, fed commands one batch at a time, with its models loaded once."""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(
    r"\berror\b|failed|too small|abort|singular|no such|not found|not available|cannot|can't|unknown",
    re.IGNORECASE,
)
PROMPT = re.compile(r"^(ngspice \d+ -> |> )")
END_MARK = "@@end"
KIT_SPINIT = Path("sky130A") / "libs.tech" / "ngspice" / "spinit"


class NgspiceError(Exception):
    pass


def start_up(folder):
    """Makes the kit's ngspice start-up file the run folder's .spiceinit and returns the run's
    environment: one thread, and PDK_ROOT.

    The kit's file sets ngbehavior=hsa, as signoff's start-up file does; ngspice reads the kit's
    ss section differently without it. ngspice takes a .spiceinit in the folder where it starts
    before one named by SPICE_USERINIT_DIR or one in HOME, so neither of those moves a run."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    spinit = Path(environment["PDK_ROOT"]) / KIT_SPINIT
    try:
        text = spinit.read_text()
    except OSError as problem:
        raise NgspiceError(f"cannot read the kit's ngspice start-up file {spinit}: {problem.strerror}") from None
    Path(folder, ".spiceinit").write_text(f"* copied from {spinit} for this run\n{text}")
    return environment


class Session:
    error = NgspiceError

    def __init__(self, deck, log="ngspice.log"):
        self.deck = Path(deck)
        try:
            environment = start_up(self.deck.parent)
        except NgspiceError as problem:
            raise self.error(str(problem)) from None
        self.log = (self.deck.parent / log).open("w")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", self.deck.name], cwd=self.deck.parent, env=environment,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
            )
        except OSError as problem:
            self.log.close()
            raise self.error(f"cannot start ngspice: {problem}") from None
        self.loaded = self.send(["set num_threads=1"])

    def send(self, commands):
        """Runs the commands and returns what ngspice printed; any error line raises."""
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {END_MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise self.error(f"{self.deck}: ngspice has stopped") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                tail = "".join(lines[-5:]).strip()
                raise self.error(f"{self.deck}: ngspice stopped: {tail}")
            if line.strip() == END_MARK:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        for line in lines:
            if not PROMPT.match(line) and ERROR.search(line):
                raise self.error(f"{self.deck}: {line.strip()}")
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
