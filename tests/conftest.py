import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "src", ROOT / "benches" / "sizing"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

LISTED = [ROOT / "tests" / "cases" / folder
          for folder in ("adiabatic", "adiabatic_cold", "cold", "energy", "liberty", "rows", "sizing", "template",
                         "usher", "wells_reach")]


def pytest_terminal_summary(terminalreporter):
    for path in (path for folder in LISTED for path in sorted(folder.glob("*.toml"))):
        case = tomllib.loads(path.read_text())
        if "miss" in case:
            terminalreporter.write_line(f"listed miss: {path.parent.name} {path.stem}: {case['miss']}")
