import pytest

from fringetank import ParameterError, build, library
from fringetank.primitives.guardring import guardring


def test_refused_parameter_writes_no_file(monkeypatch, tmp_path):
    monkeypatch.setitem(library.SETS, "guardring_bad", (guardring, {"width": 0.2}))
    monkeypatch.setattr(build, "ROOT", tmp_path)
    with pytest.raises(ParameterError):
        build.main(["--build", "out", "--cells", "cells", "guardring_bad"])
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_unknown_cell_refused(capsys):
    with pytest.raises(SystemExit):
        build.main(["nocell"])
