"""A stand-in for ngspice and signoff's variables, for the command benches' tests."""

import os
import stat

import harness


def fake_run(monkeypatch, tmp_path, script):
    """A kit holding only the standard-cell file, an ngspice that runs script, and signoff's variables."""
    cells = tmp_path / "pdk" / harness.STANDARD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* standard cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
