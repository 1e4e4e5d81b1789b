"""An interactive ngspice session, so that a search can alter the circuit between stops of one transient."""

import os
import subprocess

from .spice import FAILURE, ROOT, SimulationError

MARK = "@@ready@@"


class Session:
    def __init__(self, context, name, title, body):
        self.folder = context.directory / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(context.deck(title, body))
        self.log = open(self.folder / "session.log", "w")
        environment = dict(os.environ, ROOT=str(ROOT))
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", "ngspice", "-p", "deck.sp"],
            cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, env=environment,
        )
        self.command("set num_threads=1")

    def command(self, text):
        """Runs one command and returns what ngspice printed; fails on an error message or an early exit."""
        self.log.write(f">>> {text}\n")
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SimulationError(f"ngspice ended during '{text}' in {self.folder}")
            if line.strip() == MARK:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        failure = FAILURE.search(output)
        if failure:
            raise SimulationError(f"ngspice failed during '{text}' in {self.folder}: {failure.group(0)}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
