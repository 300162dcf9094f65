import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="module")
def scff_extracted(tmp_path_factory):
    """uvera_scff_1 as `signoff extract` writes it."""
    out = tmp_path_factory.mktemp("extracted")
    print("make views, signoff extract uvera_scff_1")
    subprocess.run(["make", "-s", "views"], cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["signoff", "extract", "signoff/uvera.toml", "uvera_scff_1", "--to", str(out),
                           "--out", str(out / "logs")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / "uvera_scff_1.spice"
