"""Fixtures shared by the model's tests: the example parameter set tests/cases/model_params_example.json
(written for these tests, not a run's output), raw (the dictionary) and p (loaded by dilaro.model)."""

import json
from pathlib import Path

import pytest

from dilaro.model import load_params

EXAMPLE = Path(__file__).parent / "cases" / "model_params_example.json"


@pytest.fixture(scope="module")
def raw():
    return json.loads(EXAMPLE.read_text())


@pytest.fixture(scope="module")
def p(raw):
    return load_params(raw)
