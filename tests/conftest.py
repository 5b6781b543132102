import os

import pytest


@pytest.fixture
def install_ngspice(tmp_path, monkeypatch):
    """Puts a shell script named ngspice first on the PATH."""
    def install(script_text):
        bin_dir = tmp_path / "bin"
        bin_dir.mkdir()
        script = bin_dir / "ngspice"
        script.write_text(script_text)
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    return install
