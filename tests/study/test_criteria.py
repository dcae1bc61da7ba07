# ------------------------------------------------------------------
# test_criteria.py  Search and spread settings of the study
# ------------------------------------------------------------------
import difflib
import re
from pathlib import Path

import pytest

from ogtop.study import StudyError, objectives
from ogtop.study.criteria import load

ROOT = Path(__file__).resolve().parents[2]
CRITERIA = ROOT / "study" / "criteria.toml"
NOT_FINITE = ROOT / "tests" / "cases" / "criteria"


def edited(tmp_path, key, value):
    """A copy of the criteria with the first entry of that key given a new value, or dropped for None."""
    entry = rf"^{re.escape(key)}\s*=[^#\n]*"
    text, count = re.subn(entry + (r"(#[^\n]*)?\n" if value is None else ""),
                          "" if value is None else f"{key} = {value} ", CRITERIA.read_text(), count=1, flags=re.M)
    assert count == 1, key
    path = tmp_path / "criteria.toml"
    path.write_text(text)
    return path


def test_the_locked_file_loads():
    settings = load()
    assert (settings.p_crossover, settings.p_mutation) == (0.8, 0.1)
    assert settings.crossover_u == (-0.5, 1.5)
    assert settings.grid_um == 0.005
    assert (settings.k_sigma, settings.samples, settings.samples_large, settings.seed) == (3.0, 8, 64, 1)
    assert settings.path == CRITERIA


def test_a_missing_file_is_named(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(StudyError, match="absent.toml: no such criteria file"):
        load(path)


def test_a_garbled_file_is_named(tmp_path):
    path = edited(tmp_path, "p_crossover", "= 0.8")
    with pytest.raises(StudyError, match=r"criteria\.toml: .*line"):
        load(path)


def test_a_missing_key_is_named(tmp_path):
    path = edited(tmp_path, "p_mutation", None)
    with pytest.raises(StudyError, match=r"criteria\.toml: \[search\] p_mutation is missing"):
        load(path)


def test_a_missing_table_is_named(tmp_path):
    path = tmp_path / "criteria.toml"
    path.write_text(CRITERIA.read_text().replace("[spread]", "[scatter]", 1))
    with pytest.raises(StudyError, match=r"criteria\.toml: no \[spread\] table"):
        load(path)


@pytest.mark.parametrize("key, value", [
    ("p_mutation", '"0.1"'),
    ("grid_um", "true"),
    ("seed", "1.5"),
    ("crossover_u", "-0.5"),
])
def test_a_wrong_type_is_named(tmp_path, key, value):
    with pytest.raises(StudyError, match=rf"criteria\.toml: \[(search|spread)\] {key} = .* must be"):
        load(edited(tmp_path, key, value))


@pytest.mark.parametrize("value", ["1.2", "-0.1"])
def test_a_probability_outside_the_unit_interval_fails(tmp_path, value):
    path = edited(tmp_path, "p_crossover", value)
    with pytest.raises(StudyError, match=r"criteria\.toml: \[search\] p_crossover = .* is not a probability"):
        load(path)


@pytest.mark.parametrize("value", ["0.0", "1.0"])
def test_a_probability_at_either_end_loads(tmp_path, value):
    assert load(edited(tmp_path, "p_mutation", value)).p_mutation == float(value)


@pytest.mark.parametrize("value", ["[1.5, -0.5]", "[-0.5, 0.5, 1.5]", '["a", 1]'])
def test_a_bad_crossover_range_fails(tmp_path, value):
    path = edited(tmp_path, "crossover_u", value)
    with pytest.raises(StudyError, match=r"criteria\.toml: \[search\] crossover_u"):
        load(path)


def test_a_grid_of_zero_fails(tmp_path):
    with pytest.raises(StudyError, match=r"\[search\] grid_um = 0.0 must be positive"):
        load(edited(tmp_path, "grid_um", "0.0"))


# ------------------------------------------------------------------
# Numbers that are not finite
# ------------------------------------------------------------------
@pytest.mark.parametrize("case, entry", [
    ("load_inf.toml", r"\[objectives\] load_fF = inf"),
    ("ramp_nan.toml", r"\[objectives\] ramp_ps = nan"),
    ("delay_minus_inf.toml", r"\[objectives\] delay_pct = -inf"),
    ("k_sigma_nan.toml", r"\[spread\] k_sigma = nan"),
    ("t_pd_inf.toml", r"\[extraction\] t_pd_pct = inf"),
    ("confidence_nan.toml", r"\[ranking\] confidence = nan"),
    ("crossover_inf.toml", r"\[search\] crossover_u\[1\] = inf"),
])
def test_a_number_that_is_not_finite_is_named(case, entry):
    path = NOT_FINITE / case
    changed = [line for line in difflib.ndiff(CRITERIA.read_text().splitlines()[3:], path.read_text().splitlines()[3:])
               if line[:1] in "+-"]
    assert len(changed) == 2, changed
    with pytest.raises(StudyError, match=rf"{re.escape(str(path))}: {entry} is not a finite number"):
        load(path)
    with pytest.raises(StudyError, match=rf"{re.escape(str(path))}: {entry} is not a finite number"):
        objectives.setup(path)
