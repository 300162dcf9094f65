import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def extract():
    """A function: cells as `signoff extract` writes them, in a fresh folder."""
    def run(folder, *cells):
        print(f"make views, signoff extract {' '.join(cells)}")
        subprocess.run(["make", "-s", "views"], cwd=ROOT, check=True, capture_output=True)
        done = subprocess.run(["signoff", "extract", "signoff/uvera.toml", *cells, "--to", str(folder),
                               "--out", str(folder / "logs")], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        return folder
    return run


@pytest.fixture(scope="module")
def scff_extracted(tmp_path_factory, extract):
    """uvera_scff_1 as `signoff extract` writes it."""
    return extract(tmp_path_factory.mktemp("extracted"), "uvera_scff_1") / "uvera_scff_1.spice"
