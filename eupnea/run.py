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
    log = folder / (pathlib.Path(deck).stem + ".log")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    errors = re.findall(r"(?mi)^(?:error|.*fatal).*$", done.stdout + done.stderr)
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck} ({errors[0] if errors else 'exit ' + str(done.returncode)}); see {log}")
    return folder
