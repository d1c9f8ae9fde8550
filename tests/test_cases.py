import contextlib
import io
import json
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

# sax installs a top-level package named tests, which hides this folder as
# tests.cases, so the corpus is imported from the test folder itself
from cases.generate import DECK_RULES, generate

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules"
SUFFIXES = ("gds", "spice", "toml")


def operating_points(folder, case):
    """The operating points of a deck (b) case, sorted, or none for another deck."""
    return sorted((folder / case.name).glob("*.raw")) if case.deck == "b" else []


@dataclass(frozen=True)
class Outcome:
    case: object
    code: int | None
    rules: tuple
    note: str = ""

    @property
    def result(self):
        if self.code is None:
            return self.note
        text = f"exit {self.code}"
        if self.rules:
            text += " " + ",".join(self.rules)
        return f"{text} ({self.note})" if self.note else text

    @property
    def caught(self):
        if self.note:
            return False
        if self.case.expected == "pass":
            return self.code == 0 and not self.rules
        return self.code == 1 and self.case.expected in self.rules


@pytest.fixture(scope="session")
def corpus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    start = time.monotonic()
    cases = generate(folder)
    return folder, cases, time.monotonic() - start


def test_generation(corpus):
    folder, cases, _ = corpus
    assert cases, "the generator drew no cases"
    names = [case.name for case in cases]
    assert len(set(names)) == len(names), "case names repeat"
    for case in cases:
        assert case.deck in DECK_RULES, f"{case.name}: unknown deck {case.deck}"
        known = ("pass",) + DECK_RULES[case.deck]
        assert case.expected in known, f"{case.name}: {case.expected} is no rule of deck {case.deck}"
        assert case.description, f"{case.name} has no description"
        for suffix in SUFFIXES:
            path = folder / case.name / f"{case.name}.{suffix}"
            assert path.is_file() and path.stat().st_size, f"{path} is missing or empty"
        points = operating_points(folder, case)
        if case.deck == "b":
            assert points, f"{case.name} has no operating point"
        for path in points:
            assert path.stat().st_size, f"{path} is empty"


def test_generation_is_deterministic(corpus, tmp_path_factory):
    folder, cases, _ = corpus
    again = tmp_path_factory.mktemp("again")
    generate(again)
    for case in cases:
        points = [path.name for path in operating_points(folder, case)]
        assert [path.name for path in operating_points(again, case)] == points, f"{case.name}: operating points differ between two runs"
        names = [f"{case.name}/{case.name}.{suffix}" for suffix in SUFFIXES] + [f"{case.name}/{point}" for point in points]
        for name in names:
            assert (again / name).read_bytes() == (folder / name).read_bytes(), f"{name} differs between two runs"


def test_every_rule_has_cases(corpus):
    _, cases, _ = corpus
    expected = {(case.deck, case.expected) for case in cases}
    for deck, rules in DECK_RULES.items():
        for rule in ("pass",) + rules:
            assert (deck, rule) in expected, f"deck {deck} has no case expecting {rule}"


def run(cli, case, folder, reports):
    source = folder / case.name
    report = reports / case.name
    argv = [
        str(source / f"{case.name}.gds"),
        "--cell", case.name,
        "--rules", str(RULES),
        "--declaration", str(source / f"{case.name}.toml"),
        "--deck", case.deck,
        "--report", str(report),
    ]
    if case.deck == "b":
        points = operating_points(folder, case)
        if not points:
            return Outcome(case, None, (), "no operating point to run")
        argv += ["--op", *map(str, points)]
    errors = io.StringIO()
    try:
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
            code = cli.main(argv)
    except (Exception, SystemExit) as error:
        return Outcome(case, None, (), f"crash: {type(error).__name__}: {error}")
    if code == 2:
        lines = errors.getvalue().strip().splitlines()
        return Outcome(case, code, (), lines[-1] if lines else "no message")
    if code not in (0, 1):
        return Outcome(case, code, (), "exit code outside 0 to 2")
    try:
        violations = json.loads((report / f"{case.name}.json").read_text())["violations"]
        rules = tuple(sorted({violation["rule"] for violation in violations}))
    except (OSError, ValueError, KeyError, TypeError) as error:
        return Outcome(case, code, (), f"unreadable JSON report: {error}")
    if (code == 0) != (not rules):
        return Outcome(case, code, rules, "exit code disagrees with the report")
    return Outcome(case, code, rules)


def summary(outcomes, generation_seconds, corpus_seconds):
    width = max(len(outcome.case.name) for outcome in outcomes)
    lines = ["", f"{'case':{width}}  deck  expected  verdict  result"]
    for outcome in outcomes:
        case = outcome.case
        verdict = "ok" if outcome.caught else "MISS"
        lines.append(f"{case.name:{width}}  {case.deck:4}  {case.expected:8}  {verdict:7}  {outcome.result}")

    misses = [outcome for outcome in outcomes if not outcome.caught]
    lines += ["", f"misses: {len(misses)}"]
    for outcome in misses:
        lines.append(f"  {outcome.case.name}: expected {outcome.case.expected}, got {outcome.result}")

    lines.append("")
    for deck in sorted({outcome.case.deck for outcome in outcomes}):
        failing = [outcome for outcome in outcomes if outcome.case.deck == deck and outcome.case.expected != "pass"]
        passing = [outcome for outcome in outcomes if outcome.case.deck == deck and outcome.case.expected == "pass"]
        caught = sum(outcome.caught for outcome in failing)
        cleared = sum(outcome.caught for outcome in passing)
        rate = f"{100 * caught / len(failing):.0f} %" if failing else "no must-fail cases"
        lines.append(f"deck {deck}: caught {caught} of {len(failing)} must-fail cases ({rate}), "
                     f"cleared {cleared} of {len(passing)} must-pass cases")
    lines.append(f"generation {generation_seconds:.1f} s, corpus {corpus_seconds:.1f} s for {len(outcomes)} cases")
    return "\n".join(lines)


def test_corpus(corpus, tmp_path_factory, capsys):
    """Runs every case through rift-check and prints the score; a miss is listed, not failed."""
    from rift_check import cli

    folder, cases, generation_seconds = corpus
    reports = tmp_path_factory.mktemp("reports")
    start = time.monotonic()
    outcomes = [run(cli, case, folder, reports) for case in cases]
    text = summary(outcomes, generation_seconds, time.monotonic() - start)
    (reports / "corpus.txt").write_text(text + "\n")
    with capsys.disabled():
        print(text)
    assert len(outcomes) == len(cases)
