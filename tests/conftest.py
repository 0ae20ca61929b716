"""Fixtures shared by the tests of the command benches."""

import os

import pytest

# every input that one of the command benches reads, each an empty file
EMPTY_INPUTS = ("header.spice", "cells.spice", "cells/vref_top.spice", "cells/vref_core.spice",
                "build/model/vref.osdi")


@pytest.fixture
def project(tmp_path):
    """A project folder with empty inputs, so that only what a test removes is missing."""
    for name in EMPTY_INPUTS:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), SIGNOFF_VDD="3.3")
    return tmp_path, environment
