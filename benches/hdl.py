"""Runs of the sequencer's testbenches, and the counts that they print."""

import re
import subprocess

from measure import MeasureError

TAIL = 20


def run(command, folder, log, echo=False):
    """Output of one tool run in folder, kept in log and echoed where asked; a non-zero exit fails."""
    lines = []
    with open(log, "w") as handle:
        with subprocess.Popen([str(word) for word in command], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True) as process:
            for line in process.stdout:
                handle.write(line)
                lines.append(line)
                if echo:
                    print(line, end="", flush=True)
    if process.returncode != 0:
        tail = "".join(lines[-TAIL:]).rstrip()
        raise MeasureError(f"{command[0]} exited with code {process.returncode} (see {log}):\n{tail}")
    return "".join(lines)


def lint_warnings(text):
    """Verilator's warning and error lines in text."""
    return [line for line in text.splitlines() if re.match(r"%(Warning|Error)", line)]


def last_count(text, name):
    """The count printed as 'name = N' on the last line of text, which must be its only such line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("the testbench printed nothing")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    if not match:
        raise MeasureError(f"the testbench's last line is {lines[-1]!r}, not '{name} = N'")
    if sum(bool(re.match(rf"{name}\b", line)) for line in lines) != 1:
        raise MeasureError(f"the testbench printed {name} more than once")
    return int(match[1])
