"""One batch ngspice run of a plain bench deck (benches/*.sp) in a run folder: the deck reads
the parameter file that the calling script wrote there; the run's output goes to NAME.log.
Returns (return code, the log's error lines). Shared by the divider and output-buffer benches,
which decide themselves what a failed run means."""
import os
import re
import subprocess


def run_deck(rundir, deck, name, timeout=1800):
    try:
        r = subprocess.run(["ngspice", "-b", os.path.abspath(deck)], cwd=rundir,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired:
        return 124, ["ngspice timed out after %d s" % timeout]
    with open(os.path.join(rundir, name + ".log"), "w") as fh:
        fh.write(r.stdout)
    bad = [ln for ln in r.stdout.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small", ln, re.I)]
    return r.returncode, bad
