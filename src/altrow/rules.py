"""The rule table: the kit's design rules by name, read from rules/<kit>.toml."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from altrow import AltrowError

KINDS = {"width", "spacing", "enclosure", "enclosure1", "extension", "area", "length", "grid"}
RULE_KEYS = ("kind", "layers", "value", "source")


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    layers: tuple[str, ...]
    value: float
    source: str
    uncovered: bool = False     # holds only against second-layer shapes that the first layer does not cover
    within: bool = False        # a spacing of two layers that holds within each layer too


@dataclass(frozen=True)
class RuleTable:
    kit: str
    grid: float
    layers: dict[str, tuple[int, int]]
    rules: dict[str, Rule]

    def __call__(self, name: str) -> float:
        """The value of a rule; a rule the table lacks is an error, never a default."""
        try:
            return self.rules[name].value
        except KeyError:
            raise AltrowError(f"rule table {self.kit}: no rule '{name}'") from None

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise AltrowError(f"rule table {self.kit}: no layer '{name}'") from None


def load_rules(path: str | Path) -> RuleTable:
    path = Path(path)
    if not path.exists():
        raise AltrowError(f"rule table {path}: no such file (is the kit name right?)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise AltrowError(f"rule table {path}: not TOML: {e}") from None
    for key in ("kit", "grid", "layers", "rule"):
        if key not in data:
            raise AltrowError(f"rule table {path}: missing key '{key}'")
    derived = data.get("derived", {})
    if not isinstance(derived, dict) or not all(isinstance(v, list) and len(v) == 2 for v in derived.values()):
        raise AltrowError(f"rule table {path}: 'derived' is not a table of [layer, layer] pairs")
    layers = {}
    for name, gds in data["layers"].items():
        if not (isinstance(gds, list) and len(gds) == 2 and all(isinstance(v, int) for v in gds)):
            raise AltrowError(f"rule table {path}: layer '{name}' is not [layer, datatype]")
        layers[name] = (gds[0], gds[1])
    rules = {}
    for name, row in data["rule"].items():
        for key in RULE_KEYS:
            if key not in row:
                raise AltrowError(f"rule table {path}: rule '{name}' lacks '{key}'")
        if row["kind"] not in KINDS:
            raise AltrowError(f"rule table {path}: rule '{name}' has unknown kind '{row['kind']}'")
        if not isinstance(row["value"], (int, float)) or isinstance(row["value"], bool) or row["value"] < 0:
            raise AltrowError(f"rule table {path}: rule '{name}' value is not a length")
        for layer in row["layers"]:
            if layer != "*" and layer not in layers and layer not in derived:
                raise AltrowError(f"rule table {path}: rule '{name}' names unknown layer '{layer}'")
        for key in ("uncovered", "within"):
            if not isinstance(row.get(key, False), bool):
                raise AltrowError(f"rule table {path}: rule '{name}' key '{key}' is not true or false")
        rules[name] = Rule(name, row["kind"], tuple(row["layers"]), float(row["value"]), row["source"],
                           row.get("uncovered", False), row.get("within", False))
    return RuleTable(data["kit"], float(data["grid"]), layers, rules)


def rules_for_kit(root: Path, kit: str) -> RuleTable:
    """The rule table of a kit by name; only kits with a table under rules/ exist here."""
    path = Path(root) / "rules" / f"{kit}.toml"
    if not path.exists():
        raise AltrowError(f"kit '{kit}': no rule table rules/{kit}.toml; the kits here are "
                          + ", ".join(sorted(p.stem for p in (Path(root) / "rules").glob("*.toml"))))
    return load_rules(path)
