"""Shared fixtures of the tests"""
from pathlib import Path

import pytest

from deckrun import case_folder


@pytest.fixture
def folder(request):
    """An empty folder for this case's stand-in deck and its outputs."""
    return case_folder(f"{Path(str(request.node.fspath)).stem}_{request.node.name}")
