import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb


@dataclass
class Violation:
    rule: str
    message: str
    devices: tuple = ()
    markers: list = field(default_factory=list)


@dataclass
class Report:
    """What one run found: the rules it applied, the devices it named and every violation."""

    cell: str
    layout: str
    schematic: str
    decks: tuple
    dbu: float = 0.001
    rules: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    violations: list = field(default_factory=list)
    reported: list = field(default_factory=list)
    reported_rules: tuple = ()

    @property
    def clean(self):
        return not self.violations

    def add(self, violation):
        if violation.rule not in self.rules:
            raise KeyError(f"violation of unknown rule {violation.rule}")
        if violation.rule in self.reported_rules:
            self.reported.append(violation)
        else:
            self.violations.append(violation)

    def summary(self):
        lines = [f"rift-check {self.cell}: {self.layout} against {self.schematic}"]
        kinds = {}
        for entry in self.devices.values():
            kinds[entry["kind"]] = kinds.get(entry["kind"], 0) + 1
        mapped = ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items()))
        lines.append(f"devices: {len(self.devices)} mapped to the schematic ({mapped})")
        for deck in self.decks:
            found = sum(1 for violation in self.violations if violation.rule in deck.RULES)
            lines.append(f"deck {deck.LETTER} ({deck.TITLE}): {self.counts.get(deck.LETTER, '')}, {found} violations")
        for note in self.notes:
            lines.append(f"note: {note}")
        for violation in self.reported:
            lines.append(f"reported: {violation.rule} {violation.message}")
        for violation in self.violations:
            lines.append(f"{violation.rule} {violation.message}")
        lines.append("result: clean" if self.clean else f"result: {len(self.violations)} violations")
        return "\n".join(lines) + "\n"

    def to_json(self):
        return {
            "cell": self.cell,
            "layout": self.layout,
            "schematic": self.schematic,
            "decks": [deck.LETTER for deck in self.decks],
            "rules": self.rules,
            "devices": self.devices,
            "checked": self.counts,
            "figures": self.figures,
            "notes": self.notes,
            "violations": [
                {"rule": violation.rule, "devices": list(violation.devices), "message": violation.message}
                for violation in self.violations
            ],
            "reported": [
                {"rule": violation.rule, "devices": list(violation.devices), "message": violation.message}
                for violation in self.reported
            ],
            "result": "clean" if self.clean else "violations",
        }

    def database(self):
        """KLayout report database: a category per rule, an item per violation with its markers in um."""
        database = rdb.ReportDatabase(f"rift-check {self.cell}")
        database.top_cell_name = self.cell
        database.original_file = self.layout
        database.generator = "rift-check"
        cell = database.create_cell(self.cell)
        categories = {}
        for rule, description in self.rules.items():
            category = database.create_category(rule)
            category.description = description
            categories[rule] = category
        scale = db.CplxTrans(self.dbu)
        for violation in self.violations + self.reported:
            item = database.create_item(cell.rdb_id(), categories[violation.rule].rdb_id())
            item.add_value(violation.message)
            for marker in violation.markers:
                item.add_value(db.Polygon(marker).transformed(scale))
        return database

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        paths = {suffix: folder / f"{self.cell}.{suffix}" for suffix in ("lyrdb", "txt", "json")}
        self.database().save(str(paths["lyrdb"]))
        paths["txt"].write_text(self.summary())
        paths["json"].write_text(json.dumps(self.to_json(), indent=2) + "\n")
        return paths
