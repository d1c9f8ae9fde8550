import re

# When Newton fails from a fresh start, ngspice and the kit's self-heating
# model print these before ngspice falls back to gmin stepping. They are let
# through only when the stepping that follows completes, since that point
# then converged like any other.
CONVERGENCE_WARNING = re.compile(
    r"^(Warning: singular matrix: .*"
    r"|The temperature limiting function received NaN\."
    r"|Please check your power dissipation and improve your heat sink Rth!"
    r"|This message will be shown only once\.)$"
)
STEPPING_START = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping$")
STEPPING_DONE = re.compile(r"^Note: (Dynamic gmin|True gmin|Source) stepping completed$")


class NgspiceError(Exception):
    pass


def check_messages(stderr, source):
    """Fails on every message of a run but notes and convergence warnings that stepping resolved."""
    unresolved = None
    stepping = False
    for line in (raw.strip() for raw in stderr.splitlines()):
        if not line:
            continue
        if CONVERGENCE_WARNING.match(line):
            unresolved = unresolved or line
        elif STEPPING_START.match(line):
            stepping = True
        elif STEPPING_DONE.match(line):
            if not stepping:
                raise NgspiceError(f"{source}: ngspice ended gmin stepping that it did not start")
            stepping = False
            unresolved = None
        elif not line.startswith("Note: "):
            raise NgspiceError(f"{source}: ngspice reported: {line}")
    if stepping:
        raise NgspiceError(f"{source}: ngspice started gmin stepping and did not complete it")
    if unresolved:
        raise NgspiceError(f"{source}: ngspice reported: {unresolved}")
