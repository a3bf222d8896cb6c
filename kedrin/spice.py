"""ngspice runs for the command benches."""

import os
import re
import subprocess


class SimulationError(Exception):
    pass


def run(deck, folder, log_name):
    """Run one ngspice deck in batch mode in folder and return its log text.

    Output is line-buffered, so a note on stderr never lands inside a number.
    """
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log_file:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder,
                                stdout=log_file, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    for pattern in (r"^\s*error", r"aborted", r"failed!"):
        if re.search(pattern, log, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"ngspice reported a failure, see {log_path}")
    return log


def printed_values(log):
    """Every "name = number" line of a log, names in lower case."""
    values = {}
    for name, number in re.findall(r"^(\S+)\s+=\s+(\S+)\s*$", log, re.MULTILINE):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            pass
    return values
