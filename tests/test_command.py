# test_command: a command bench's settings from signoff's environment

import pytest

from mbark import command
from mbark.residue import MeasurementError


class OwnError(RuntimeError):
    pass


def test_settings(monkeypatch, tmp_path):
    print("test_command: a set number, an unset one, a garbled one, files present and missing")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert command.number("SIGNOFF_VDD") == pytest.approx(1.08)
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)
    with pytest.raises(OwnError, match="SIGNOFF_VCM is not set"):
        command.number("SIGNOFF_VCM", OwnError)
    monkeypatch.setenv("SIGNOFF_VCM", "0.6x")
    with pytest.raises(MeasurementError, match="unreadable"):
        command.number("SIGNOFF_VCM")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert command.files() == (str(tmp_path), str(header), str(netlist))
    with pytest.raises(OwnError, match="no file"):
        command.files(OwnError, [tmp_path / "decoder.sp"])
    netlist.unlink()
    with pytest.raises(MeasurementError, match="no file"):
        command.files()
