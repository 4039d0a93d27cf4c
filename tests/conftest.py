import pytest


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder of a bench, named to the post scripts by SIGNOFF_DIR."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
