"""One batch ngspice run of a bench deck: writes NAME.sp in the run folder, runs it there, keeps
its output in NAME.log, and returns (return code, the log's error lines). Shared by the divider
and output-buffer benches, which decide themselves what a failed run means."""
import os
import re
import subprocess


def run_deck(rundir, name, text):
    with open(os.path.join(rundir, name + ".sp"), "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=rundir,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(rundir, name + ".log"), "w") as fh:
        fh.write(r.stdout)
    bad = [ln for ln in r.stdout.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small", ln, re.I)]
    return r.returncode, bad
