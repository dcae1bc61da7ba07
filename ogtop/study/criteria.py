# ------------------------------------------------------------------
# criteria.py       Search and spread settings of the study
# ------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from . import StudyError

CRITERIA = ROOT / "study" / "criteria.toml"

KIND_NAMES = {float: "a number", int: "a whole number", list: "a list"}
SEARCH_KEYS = {"p_crossover": float, "p_mutation": float, "crossover_u": list, "grid_um": float}
SPREAD_KEYS = {"k_sigma": float, "samples": int, "samples_large": int, "seed": int}
PROBABILITIES = ("p_crossover", "p_mutation")
COUNTS = ("samples", "samples_large")


@dataclass(frozen=True)
class Criteria:
    p_crossover:   float
    p_mutation:    float
    crossover_u:   tuple
    grid_um:       float
    k_sigma:       float
    samples:       int
    samples_large: int
    seed:          int
    path:          Path


def load(path=CRITERIA):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise StudyError(f"{path}: no such criteria file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None

    # Every number finite
    for name, key, value in _numbers(table):
        if not math.isfinite(value):
            where = f"[{name}] {key}" if name else key
            raise StudyError(f"{path}: {where} = {value} is not a finite number")

    search = _section(table, "search", SEARCH_KEYS, path)
    spread = _section(table, "spread", SPREAD_KEYS, path)

    # Values
    for key in PROBABILITIES:
        if not 0.0 <= search[key] <= 1.0:
            raise StudyError(f"{path}: [search] {key} = {search[key]} is not a probability in [0, 1]")
    bounds = search["crossover_u"]
    if len(bounds) != 2 or not all(_is_kind(value, float) for value in bounds):
        raise StudyError(f"{path}: [search] crossover_u must be two numbers, not {bounds!r}")
    low, high = (float(value) for value in bounds)
    if not low < high:
        raise StudyError(f"{path}: [search] crossover_u = {bounds!r} must rise from its first to its second value")
    if not search["grid_um"] > 0.0:
        raise StudyError(f"{path}: [search] grid_um = {search['grid_um']} must be positive")
    if not spread["k_sigma"] >= 0.0:
        raise StudyError(f"{path}: [spread] k_sigma = {spread['k_sigma']} must not be negative")
    for key in COUNTS:
        if spread[key] < 1:
            raise StudyError(f"{path}: [spread] {key} = {spread[key]} must be at least 1")

    return Criteria(p_crossover=float(search["p_crossover"]), p_mutation=float(search["p_mutation"]),
                    crossover_u=(low, high), grid_um=float(search["grid_um"]), k_sigma=float(spread["k_sigma"]),
                    samples=spread["samples"], samples_large=spread["samples_large"], seed=spread["seed"], path=path)


def _is_kind(value, kind):
    if isinstance(value, bool):
        return False
    if kind is float:
        return isinstance(value, (int, float)) and math.isfinite(value)
    return isinstance(value, kind)


def _numbers(table, name=""):
    """(table, key, value) of every float in the file, in tables and arrays at any depth."""
    for key, value in table.items():
        if isinstance(value, dict):
            yield from _numbers(value, f"{name}.{key}" if name else key)
        elif isinstance(value, list):
            yield from _numbers({f"{key}[{index}]": item for index, item in enumerate(value)}, name)
        elif isinstance(value, float):
            yield name, key, value


def _section(table, name, keys, path):
    section = table.get(name)
    if section is None:
        raise StudyError(f"{path}: no [{name}] table")
    if not isinstance(section, dict):
        raise StudyError(f"{path}: {name} must be a table")
    values = {}
    for key, kind in keys.items():
        if key not in section:
            raise StudyError(f"{path}: [{name}] {key} is missing")
        if not _is_kind(section[key], kind):
            raise StudyError(f"{path}: [{name}] {key} = {section[key]!r} must be {KIND_NAMES[kind]}")
        values[key] = section[key]
    return values
