"""Fixtures shared by the tests."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def template_file(tmp_path_factory):
    """The template measured afresh from the kit's cells."""
    out = tmp_path_factory.mktemp("template") / "template.yaml"
    result = subprocess.run([sys.executable, "-m", "tessel.template", "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out
