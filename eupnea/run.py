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


# An error line, a fatal stop, or the Icarus shim's time reversal, after which d_cosim's logic is stale
ERRORS = re.compile(r"(?mi)^(?:error|.*fatal|.*time reversal).*$")


def check_log(text, returncode, log):
    """Fail a finished ngspice run whose exit code or output shows an error."""
    errors = ERRORS.findall(text)
    if returncode != 0 or errors:
        raise MeasureError(f"ngspice failed ({errors[0] if errors else 'exit ' + str(returncode)}); see {log}")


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
