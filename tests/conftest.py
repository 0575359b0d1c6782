import pytest

from vimux.kit import read_template
from vimux.rules import load_rules


@pytest.fixture(scope="module")
def kit():
    rules = load_rules()
    return read_template(rules=rules), rules
