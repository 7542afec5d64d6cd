import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def ngspice(tmp_path_factory):
    """Run a deck from tests/cases in batch mode, each run in a folder of its own."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, rawfile=None, ascii=False):
        folder = tmp_path_factory.mktemp(Path(deck).stem)
        settings = ["set num_threads=1"]
        if ascii:
            settings.append("set filetype=ascii")
        (folder / ".spiceinit").write_text("\n".join(settings) + "\n")

        command = [executable, "-b"]
        if rawfile:
            command += ["-r", rawfile]
        command.append(str(CASES / deck))
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)

        # ngspice -b often exits 0 after an error, so the log is searched as well
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
            pytest.fail(f"ngspice failed on {deck} (exit {result.returncode}):\n{log[-3000:]}")
        return folder

    return run
