"""The whole filter's test fixture and one ngspice run, for the command benches (match, stability)."""

import re
import subprocess

# Sources as every bench has them: vin and vcm at the common-mode level through 100 Ohm, vctl through
# 10 kOhm, rng and qsel through 1 kOhm, 0.5 pF on vout. vsctl, vrng and vqsel are altered by the decks.
# KLU solves the extracted core about twice as fast as the default solver, to the same answer (4e-8 relative on
# a loop record); these decks run no .noise, which KLU breaks.
BENCH = """\
xdut vin vout vcm vctl rng qsel vdd vss kalma_gyrator
vdd vdd 0 {vdd}
vss vss 0 0
vin src 0 dc {vdd/2} ac 1
rsrc src vin 100
vscm cm0 0 dc {vdd/2}
rcm cm0 vcm 100
vsctl ctl0 0 dc 0.9
rctl ctl0 vctl 10k
vrng rng0 0 dc 0
rrng rng0 rng 1k
vqsel qsel0 0 dc 0
rqsel qsel0 qsel 1k
cload vout 0 0.5p
.options klu
"""

# ngspice's own failures, as signoff reads them from a log
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters", re.M)


class Crash(Exception):
    pass


def simulate(folder, stem, text, timeout=3600):
    """Write folder/stem.sp, run it in folder, keep its log as folder/stem.log and return the log.
    Crash on a time-out, a non-zero exit or any line of ngspice's own failures."""
    path = folder / f"{stem}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise Crash(f"{stem}: ngspice timed out") from None
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    failed = [line.strip() for line in log.split("\n") if FAILED.search(line)]
    if done.returncode or failed:
        raise Crash(f"{stem}: ngspice " + (f"printed: {failed[0][:160]}" if failed else f"exited {done.returncode}")
                    + f"; see {folder / (stem + '.log')}")
    return log
