"""Running a testbench deck from a signoff command bench."""

import os
import pathlib
import re
import subprocess

from .waves import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def link_image(folder, image):
    """Link build/<image> into folder under its plain name, because ngspice lowers the case of a path
    in sim_args."""
    source = ROOT / "build" / image
    if not source.exists():
        raise MeasureError(f"{source} is missing: run make first")
    link = pathlib.Path(folder) / image
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(source)


# An error line, a fatal stop, the Icarus shim's time reversal (after which d_cosim's logic is stale),
# or a parameter that ngspice ignores with only a warning, which would let a misspelt figure vanish
ERRORS = re.compile(r"(?mi)^(?:error|.*fatal|.*time reversal|.*model issue|.*unrecognized parameter"
                    r"|.*unknown parameter).*$")


def substitute(text, old, new, where):
    """text with old replaced by new; old must be there, so that an edited deck can't run unchanged."""
    if old not in text:
        raise MeasureError(f"{where} has no '{old}' to replace")
    return text.replace(old, new)


def check_log(text, returncode, log):
    """Fail a finished ngspice run whose exit code or output shows an error."""
    errors = ERRORS.findall(text)
    if returncode != 0 or errors:
        shown = "; ".join(line.strip() for line in errors[:3]) if errors else f"exit {returncode}"
        raise MeasureError(f"ngspice failed ({shown}); see {log}")


def run_ngspice(folder, deck, timeout=None):
    """Run ngspice on deck in folder and keep its output beside it as DECK.log. Returns the output."""
    folder = pathlib.Path(folder)
    log = folder / (pathlib.Path(deck).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"ngspice ran out of time on {deck}; see {folder}") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    check_log(text, done.returncode, log)
    return text


def run_deck(deck, images, folder=None):
    """Run bench/<deck> in $SIGNOFF_DIR with the project's root filled in and the logic images linked.

    signoff writes header.spice and cells.spice into that folder. ngspice lowers the case of a path in
    sim_args, so the compiled logic is linked in under a plain name.
    """
    folder = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    text = (ROOT / "bench" / deck).read_text().replace("$ROOT", str(ROOT))
    for image in images:
        link_image(folder, image)
    (folder / deck).write_text(text)
    run_ngspice(folder, deck)
    return folder
