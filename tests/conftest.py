import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """The baseband model compiled from its source for the tests, apart from the build."""
    target = tmp_path_factory.mktemp("model") / "koumix.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "koumix.va"), "-o", str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target
