import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c", "Ant.g", "Ant.h", "Ant.i"] + [f"Ant.{kind}_{metal}" for kind in "be" for metal in METALS]
         + [f"Ant.{kind}_{via}" for kind in "df" for via in VIAS])
MINUTES = 10


def check(gds, folder):
    """Markers of the kit's antenna deck on one layout, or the reason that it could not be judged."""
    deck = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"
    if not os.environ.get("PDK_ROOT") or not deck.is_file():
        return None, f"the kit's antenna deck is not at {deck}"
    if not gds.is_file():
        return None, f"{gds} is missing"
    top = gds.stem
    report, log = folder / f"{top}.lyrdb", folder / f"{top}.log"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={top}", "-rd", f"report={report}",
               "-rd", f"log={log}", "-rd", "threads=1", "-rd", "run_mode=deep"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        return None, "klayout is not installed"
    except subprocess.TimeoutExpired:
        return None, f"KLayout took more than {MINUTES} minutes"
    (folder / f"{top}.stdout").write_text(run.stdout + run.stderr)
    if run.returncode or "ERROR" in run.stderr or "Error" in run.stderr:
        return None, f"KLayout stopped with exit code {run.returncode}; see {folder / f'{top}.stdout'}"

    # REPORT
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        return None, f"the report {report} can't be read ({error})"
    if root.findtext("top-cell") != top:
        return None, f"the report {report} is not of the cell {top}"
    declared = {element.findtext("name") for element in root.iter("category")}
    if missing := [rule for rule in RULES if rule not in declared]:
        return None, f"the report {report} lacks the rules {' '.join(missing)}"
    found = Counter(element.findtext("category").strip("'") for element in root.iter("item"))
    return found, f"{sum(found.values())} markers in {report}"


def main(paths):
    folder = Path("build/antenna")
    folder.mkdir(parents=True, exist_ok=True)
    failed = not paths
    for path in map(Path, paths):
        found, text = check(path.resolve(), folder.resolve())
        print(f"{path.stem}: {text}")
        for rule, count in sorted((found or {}).items()):
            print(f"  {rule}: {count}")
        failed |= found is None or bool(found)
    print("ANTENNA FAIL" if failed else "ANTENNA PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
