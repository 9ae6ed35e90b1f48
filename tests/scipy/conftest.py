import os
import pathlib
import subprocess

import pytest

LIBRARY = pathlib.Path(__file__).resolve().parents[2] / "lib"

# The command comes in through the environment, so no quoting of it can
# break the script around it.
RUNNER = """\
lappend auto_path [lindex $argv 0]
package require abmis
if {[catch {uplevel #0 $env(ABMIS_STATS_COMMAND)} result]} {
    puts stderr $result
    exit 1
}
puts $result
"""


class TclError(Exception):
    pass


class Tcl:
    Error = TclError

    def __init__(self, runner):
        self.runner = runner

    def __call__(self, command):
        environment = dict(os.environ, ABMIS_STATS_COMMAND=command)
        done = subprocess.run(
            ["tclsh", str(self.runner), str(LIBRARY)],
            env=environment,
            capture_output=True,
            text=True,
        )
        if done.returncode != 0:
            raise TclError(done.stderr.strip() or f"tclsh exited with {done.returncode}")
        words = done.stdout.split()
        if not words:
            raise TclError(f"{command} returned nothing")
        return [float(word) for word in words]

    @staticmethod
    def number(value):
        return repr(float(value))

    @classmethod
    def list(cls, values):
        return "{" + " ".join(cls.number(value) for value in values) + "}"


@pytest.fixture(scope="session")
def tcl(tmp_path_factory):
    runner = tmp_path_factory.mktemp("tcl") / "run.tcl"
    runner.write_text(RUNNER)
    return Tcl(runner)
