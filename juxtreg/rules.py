"""Design rule values of IHP SG13G2, read by name from the kit's KLayout rule table."""

import json
import math
import os
import re
from functools import lru_cache
from pathlib import Path

DECKS = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
TABLE = f"{DECKS}/sg13g2_tech_default.json"
MAXIMAL = f"{DECKS}/sg13g2_maximal.drc"

SHARED = {("M", "2"), ("M", "3"), ("M", "4"), ("M", "5"), ("V", "2"), ("V", "3"), ("V", "4")}


class RuleError(Exception):
    pass


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule table cannot be found")
    return Path(root) / relative


def table_path():
    return kit_path(TABLE)


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RuleError(f"{what} {path} cannot be read: {error.strerror}") from None


@lru_cache(maxsize=None)
def load(path):
    text = read(path, "rule table")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"rule table {path} is not valid JSON: {error}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise RuleError(f"rule table {path} has no drc_rules section")
    return rules


@lru_cache(maxsize=None)
def stated(path):
    # rules that the maximal deck checks with a value written into its message, such as M2.c1
    found = re.findall(r'output\("([\w.]+)",\s*"[^"]*=\s*([0-9.]+)\s*"\)', read(path, "rule deck"))
    return {name: float(value) for name, value in found}


def key(name):
    # the manual writes M1.b, the table M1_b; Metal2 to Metal5 share Mn_*, Via2 to Via4 share Vn_*
    shared = re.fullmatch(r"([MV])(\d)\.(.+)", name)
    if shared and shared.group(1, 2) in SHARED:
        name = f"{shared.group(1)}n.{shared.group(3)}"
    return name.replace(".", "_")


def rule(name, path=None):
    """Value of one rule in um (a count for the *_nr rules), by its name in the layout rules.

    The table is read first. A rule that only the maximal deck states, with its value in
    the message of its check, is taken from there when the table is the kit's own.
    """
    table = str(path or table_path())
    rules = load(table)
    if key(name) in rules:
        value = rules[key(name)]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"rule {name} in {table} has the value {value!r}, not a number")
        return float(value)
    if path is None:
        deck = stated(str(kit_path(MAXIMAL)))
        if name in deck:
            return deck[name]
    raise RuleError(f"unknown rule name {name!r} in {table}")


def nm(name, path=None):
    """Rule value in integer nanometres, the database unit of the project's layouts."""
    return round(rule(name, path) * 1000)
