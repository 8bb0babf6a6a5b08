import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def template():
    from bislice import template as template_module
    return template_module.load()


@pytest.fixture(scope="session")
def cmlbuf(template):
    from bislice.cells import cmlbuf as generator
    canvas = generator.build(template)
    canvas.merge()
    return canvas
